// =============================================================================
// readout_tb.sv   Self-checking testbench of the readout
// =============================================================================

`timescale 1ns/1ps

module readout_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam real CLOCK_NS   = 8.0;     // 125 MS/s
    localparam real RESOLVE_NS = 0.6;     // sense amplifier decision
    localparam real BIT1_NS    = 0.12;    // buffer and bit-1 latch, 0.23 T at 15 f_s
    localparam real BIT_NS     = 0.08;    // each later latch
    localparam int  CODES      = 24;      // checked codes a run
    localparam int  SEEDS      = 3;       // runs a ratio, bubbles in all but the first
    localparam int  HISTORY    = 8192;
    localparam int  RATIOS     = 22;

    // f_VCO / f_s of every run, 0.8 to 15 (12.8 to 240 codes)
    real ratio_list [RATIOS] = '{
        0.8,  1.0,  1.3,  1.7,  2.2,  2.9,  3.5,  4.0,  4.6,  5.3,  6.1,
        7.0,  7.5,  8.2,  9.1, 10.0, 11.3, 12.0, 12.9, 13.7, 14.4, 15.0
    };

    integer seed = 20261221;

    // =========================================================================
    // Readout
    // =========================================================================

    logic       clk = 1'b0;
    logic       rst_n;
    logic [7:0] fine;
    logic [3:0] coarse_a;
    logic [3:0] coarse_b;
    logic [7:0] code;
    logic       valid;

    readout dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .fine     (fine),
        .coarse_a (coarse_a),
        .coarse_b (coarse_b),
        .code     (code),
        .valid    (valid)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // =========================================================================
    // Ring
    // =========================================================================

    // The ring position x counts edges, 16 a period. Phase 0 falls where x is
    // a multiple of 16 and rises 8 edges later.
    real    frequency_ghz  = 0.0;
    real    start_position = 0.0;
    real    start_ns       = 0.0;
    logic   phase0;

    function automatic real position(input real t);
        return start_position + 16.0 * frequency_ghz * (t - start_ns);
    endfunction

    // Edge times are taken from the edge index, never from the rounded
    // present time, so a delay that rounds to zero cannot stall the loop.
    always begin : ring_edges
        integer edge_index;
        real    next_ns;
        wait (frequency_ghz > 0.0);
        edge_index = $rtoi($floor(position($realtime) / 8.0));
        phase0     = edge_index[0];
        forever begin
            next_ns = start_ns + (8.0 * (edge_index + 1) - start_position)
                      / (16.0 * frequency_ghz);
            #(next_ns - $realtime);
            edge_index = edge_index + 1;
            phase0     = edge_index[0];
        end
    end

    // =========================================================================
    // Double counter
    // =========================================================================

    // Gated latches with their settling delays. Each latch is sensitive to
    // its own output as well, so that a random start state is overwritten at
    // once wherever the latch is transparent.
    logic [4:1] counter_a;
    logic [4:1] counter_b;

    always @(phase0 or counter_a[1] or counter_b[1])
        if (phase0)
            counter_a[1] <= #(BIT1_NS) ~counter_b[1];

    always @(phase0 or counter_a[1] or counter_b[1])
        if (!phase0)
            counter_b[1] <= #(BIT1_NS) counter_a[1];

    for (genvar n = 2; n <= 4; n++) begin : bits
        always @(counter_b[n-1] or counter_a[n] or counter_b[n])
            if (counter_b[n-1])
                counter_a[n] <= #(BIT_NS) ~counter_b[n];

        always @(counter_b[n-1] or counter_a[n] or counter_b[n])
            if (!counter_b[n-1])
                counter_b[n] <= #(BIT_NS) counter_a[n];
    end

    // =========================================================================
    // Sense amplifiers
    // =========================================================================

    // Every decision is kept as the edge count it stands for, bubble
    // included, so that the expected code is an exact difference.
    logic   sensing   = 1'b0;
    logic   bubbles   = 1'b0;
    integer taken     = 0;
    integer bubbled   = 0;
    integer edges [HISTORY];

    function automatic real uniform();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    always @(posedge clk) begin : sense
        real        x;
        integer     count;
        integer     last;
        integer     following;
        integer     shift;
        integer     kind;
        logic [7:0] pattern;

        if (sensing) begin
            x     = position($realtime);
            count = $rtoi($floor(x));

            // thermometer of the 16 edges
            pattern[0] = count[3];
            for (int k = 1; k < 8; k++)
                pattern[k] = (k <= count[2:0]) ? count[3] : ~count[3];

            // bubble next to the edge, away from phase 0
            // kind 0: the last edge reads old, 1: the next edge reads new,
            // 2: both at once (a swap), 3 to 9: no bubble
            last      = count[2:0];
            following = (count + 1) % 8;
            shift     = 0;
            kind      = bubbles ? $rtoi(uniform() * 10.0) : 9;
            if ((kind == 0 || kind == 2) && last != 0) begin
                pattern[last] = ~pattern[last];
                shift         = shift - 1;
            end
            if ((kind == 1 || kind == 2) && following != 0) begin
                pattern[following] = ~pattern[following];
                shift              = shift + 1;
            end
            if (kind <= 2)
                bubbled = bubbled + 1;

            fine     <= #(RESOLVE_NS) pattern;
            coarse_a <= #(RESOLVE_NS) counter_a;
            coarse_b <= #(RESOLVE_NS) counter_b;
            edges[taken % HISTORY] = count + shift;
            taken = taken + 1;
        end
    end

    // =========================================================================
    // Checks
    // =========================================================================

    integer checks    = 0;
    integer failures  = 0;
    integer unknown   = 0;
    integer checked   = 0;
    logic   watching  = 1'b0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %.3f ns: %s", $realtime, what);
    endtask

    // X or Z after the first reset
    // The reduction XOR stands in for $isunknown, which Icarus 13 evaluates
    // as 1 for a concatenation of known bits.
    always @(negedge clk)
        if (watching && (^{code, valid}) === 1'bx) begin
            unknown = unknown + 1;
            if (unknown <= 20)
                $display("UNKNOWN at %.3f ns: code %b valid %b",
                         $realtime, code, valid);
        end

    task automatic expect_idle(input string when);
        checks = checks + 1;
        if (valid !== 1'b0 || code !== 8'd0)
            fail($sformatf("%s: code %b valid %b, expected 0 and 0",
                           when, code, valid));
    endtask

    // One run: restart the ring and the counter from random states, reset
    // the readout while it runs, then check every code against the edges
    // that passed between its two samples.
    task automatic run(input real ratio, input logic with_bubbles);
        integer latest;
        integer expected;
        real    nominal;

        frequency_ghz  = ratio / CLOCK_NS;
        start_ns       = $realtime;
        start_position = 256.0 * uniform();
        counter_a      = $random(seed);
        counter_b      = $random(seed);
        bubbles        = with_bubbles;
        sensing        = 1'b1;
        disable ring_edges;

        rst_n = 1'b0;
        repeat (2) begin
            @(negedge clk);
            expect_idle("in reset");
        end
        rst_n = 1'b1;

        for (int k = 1; k <= 2; k++) begin
            @(negedge clk);
            expect_idle($sformatf("clock %0d after reset", k));
        end

        nominal = 16.0 * ratio;
        for (int k = 0; k < CODES; k++) begin
            @(negedge clk);
            latest   = taken - 1;
            expected = (edges[(latest - 2) % HISTORY]
                        - edges[(latest - 3) % HISTORY]) & 255;
            checked  = checked + 1;
            checks   = checks + 1;
            if (valid !== 1'b1)
                fail($sformatf("ratio %.2f code %0d: valid %b",
                               ratio, k, valid));
            else if (code !== expected[7:0])
                fail($sformatf("ratio %.2f code %0d: %0d, expected %0d (16 f/fs %.2f)",
                               ratio, k, code, expected, nominal));
            else if (!with_bubbles && (code < nominal - 1.0 || code > nominal + 1.0))
                fail($sformatf("ratio %.2f code %0d: %0d beyond one code of %.2f",
                               ratio, k, code, nominal));
        end
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        rst_n    = 1'bx;
        fine     = 8'bx;
        coarse_a = 4'bx;
        coarse_b = 4'bx;

        // reset with unknown inputs
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        watching = 1'b1;
        expect_idle("reset, inputs unknown");
        @(negedge clk);
        expect_idle("reset, inputs unknown");

        // sweep
        for (int s = 0; s < SEEDS; s++)
            for (int r = 0; r < RATIOS; r++)
                run(ratio_list[r], s > 0);

        if (checked != SEEDS * RATIOS * CODES)
            fail($sformatf("%0d codes checked, expected %0d",
                           checked, SEEDS * RATIOS * CODES));
        if (bubbled == 0)
            fail("no bubble was injected");

        $display("codes_checked = %0d", checked);
        $display("bubbles = %0d", bubbled);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $display("readout: %0d passed, %0d failed",
                 checks - failures, failures + unknown);
        if (failures != 0 || unknown != 0)
            $fatal(1, "readout testbench failed");
        $finish;
    end

endmodule
