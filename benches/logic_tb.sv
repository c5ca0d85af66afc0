// =============================================================================
// logic_tb.sv   Self-checking readout testbench around the slice model
// =============================================================================

`timescale 1ns/1fs

module logic_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam real    CLOCK_NS     = 8.0;     // 125 MS/s
    localparam real    LOW_V        = -0.05;   // sweep ends, a little beyond full scale
    localparam real    HIGH_V       = 0.85;
    localparam integer RAMP_SAMPLES = 512;
    localparam integer SLOW_SAMPLES = 2048;
    localparam integer SINE_SAMPLES = 1024;
    localparam integer STEPS        = 96;
    localparam integer TRIALS       = 64;
    localparam integer HISTORY      = 16;
    localparam real    PI           = 3.141592653589793;

    integer seed = 20261221;

    // =========================================================================
    // Slice
    // =========================================================================

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    real        vin   = 0.4;
    logic [7:0] code;
    logic       valid;
    real        edges;
    logic       bubbled;

    slice_model #(.SEED(3)) dut (
        .vin     (vin),
        .clk     (clk),
        .rst_n   (rst_n),
        .code    (code),
        .valid   (valid),
        .edges   (edges),
        .bubbled (bubbled)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // =========================================================================
    // Input drive
    // =========================================================================

    // vin = level + slope (t - t0) + amplitude sin(2 pi f (t - t0)), updated
    // half a nanosecond off the model's step grid.
    real level     = 0.4;
    real slope     = 0.0;      // V/ns
    real amplitude = 0.0;
    real sine_ghz  = 0.0;
    real origin    = 0.0;

    initial begin
        #0.5;
        forever begin
            vin = level + slope * ($realtime - origin)
                  + amplitude * $sin(2.0 * PI * sine_ghz * ($realtime - origin));
            #1.0;
        end
    end

    task automatic hold(input real v);
        level     = v;
        slope     = 0.0;
        amplitude = 0.0;
        origin    = $realtime;
    endtask

    function automatic real uniform();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    // =========================================================================
    // Samples and checks
    // =========================================================================

    // Entry n holds the ring position and the fine bubble flag of the
    // sample taken at rising edge n.
    integer taken          = 0;
    real    position [HISTORY];
    logic   random_fine [HISTORY];

    integer failures       = 0;
    integer reset_failures = 0;
    integer unknown        = 0;
    integer checked        = 0;
    logic   watching       = 1'b0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %.3f ns: %s", $realtime, what);
    endtask

    // Every wait for the clock goes through here, so that no sample is
    // missed in the history or in the count of unknown bits.
    // The bit loop stands in for $isunknown, which Icarus 13 evaluates as 1
    // for a concatenation of known bits.
    task automatic next_sample();
        integer bits;
        @(negedge clk);
        taken = taken + 1;
        position[taken % HISTORY]    = edges;
        random_fine[taken % HISTORY] = bubbled;
        if (watching) begin
            bits = 0;
            for (int i = 0; i < 8; i++)
                bits = bits + (code[i] !== 1'b0 && code[i] !== 1'b1);
            bits = bits + (valid !== 1'b0 && valid !== 1'b1);
            unknown = unknown + bits;
            if (bits > 0 && unknown <= 20)
                $display("UNKNOWN at %.3f ns: code %b valid %b",
                         $realtime, code, valid);
        end
    endtask

    // The code after rising edge n is s(n-2) - s(n-3). Each sample reads the
    // floor of the ring position, or one code to either side of it where a
    // fine phase was decided at random, because a bubble next to the
    // travelling edge costs one code at most.
    task automatic check_code(input string where);
        integer older;
        integer newer;
        integer expected;
        integer error;
        integer allowed;

        checked = checked + 1;
        newer    = (taken - 2) % HISTORY;
        older    = (taken - 3) % HISTORY;
        expected = $rtoi($floor(position[newer])) - $rtoi($floor(position[older]));
        allowed  = random_fine[newer] + random_fine[older];
        error    = (int'(code) - expected) & 255;
        if (error >= 128)
            error = error - 256;
        if (valid !== 1'b1)
            fail($sformatf("%s: valid %b", where, valid));
        else if (error > allowed || error < -allowed)
            fail($sformatf("%s: code %0d, ring advanced %0d edges (%.3f V, %0d allowed)",
                           where, code, expected, vin, allowed));
    endtask

    task automatic expect_idle(input string where);
        if (valid !== 1'b0 || code !== 8'd0) begin
            reset_failures = reset_failures + 1;
            fail($sformatf("%s: code %b valid %b, 0 and 0 expected",
                           where, code, valid));
        end
    endtask

    // =========================================================================
    // Stimuli
    // =========================================================================

    task automatic ramp(input real from, input real to, input integer samples);
        level     = from;
        slope     = (to - from) / (samples * CLOCK_NS);
        amplitude = 0.0;
        origin    = $realtime;
        repeat (samples) begin
            next_sample();
            check_code($sformatf("ramp %.2f V to %.2f V", from, to));
        end
    endtask

    task automatic sine(input real frequency_mhz, input integer samples);
        level     = (LOW_V + HIGH_V) / 2.0;
        slope     = 0.0;
        amplitude = (HIGH_V - LOW_V) / 2.0;
        sine_ghz  = frequency_mhz / 1000.0;
        origin    = $realtime;
        repeat (samples) begin
            next_sample();
            check_code($sformatf("sine at %.3f MHz", frequency_mhz));
        end
    endtask

    // Levels change at a random instant between samples
    task automatic steps(input integer count);
        repeat (count) begin
            #(uniform() * (CLOCK_NS - 0.5));
            hold(LOW_V + (HIGH_V - LOW_V) * uniform());
            repeat (1 + $rtoi(uniform() * 12.0)) begin
                next_sample();
                check_code($sformatf("step to %.3f V", level));
            end
        end
    endtask

    // =========================================================================
    // Reset
    // =========================================================================

    // Random counter and register states, as at power-up
    task automatic scramble();
        dut.counter_a        = $random(seed);
        dut.counter_b        = $random(seed);
        dut.digital.sample   = $random(seed);
        dut.digital.previous = $random(seed);
        dut.digital.held     = $random(seed);
        dut.digital.code     = $random(seed);
        dut.digital.valid    = $random(seed);
    endtask

    // Reset is asserted and released at random instants between the clock
    // edges while the ring runs. Code and valid must read 0 from the first
    // edge in reset until two real samples are held, then the first code
    // must be a true difference.
    task automatic reset_trial(input integer edges_in_reset, input logic shuffle);
        #(uniform() * (CLOCK_NS / 2.0 - 0.5));
        if (shuffle)
            scramble();
        rst_n    = 1'b0;
        watching = 1'b1;

        for (int k = 1; k <= edges_in_reset; k++) begin
            next_sample();
            expect_idle($sformatf("edge %0d in reset", k));
        end

        #(uniform() * (CLOCK_NS / 2.0 - 0.5));
        rst_n = 1'b1;
        for (int k = 1; k <= 2; k++) begin
            next_sample();
            expect_idle($sformatf("edge %0d after reset", k));
        end
        next_sample();
        if (valid !== 1'b1)
            reset_failures = reset_failures + 1;
        check_code("first code after reset");
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        integer trials;

        // power-up: registers and sense outputs unknown
        next_sample();
        reset_trial(2, 1'b0);

        ramp(LOW_V, HIGH_V, RAMP_SAMPLES);
        ramp(HIGH_V, LOW_V, RAMP_SAMPLES);
        ramp(LOW_V, HIGH_V, SLOW_SAMPLES);
        sine(31.0 * 125.0 / 16384.0, SINE_SAMPLES);
        sine(9.7, SINE_SAMPLES);
        steps(STEPS);

        trials = 1;
        repeat (TRIALS) begin
            hold(LOW_V + (HIGH_V - LOW_V) * uniform());
            reset_trial(1 + $rtoi(uniform() * 3.0), 1'b1);
            repeat (4) begin
                next_sample();
                check_code("after reset");
            end
            trials = trials + 1;
        end

        if (checked == 0)
            fail("no code was checked");
        if (dut.bubble_count == 0)
            fail("no fine phase was decided at random");

        $display("codes_checked = %0d", checked);
        $display("bubbles = %0d", dut.bubble_count);
        $display("counter_random = %0d", dut.counter_random_count);
        $display("reset_trials = %0d", trials);
        $display("reset_failures = %0d", reset_failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $display("logic_tb finished");
        $finish(0);
    end

endmodule
