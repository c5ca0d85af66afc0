// =============================================================================
// slice_model.sv   Real-number model of one converter slice
// =============================================================================

`timescale 1ns/1fs

module slice_model #(
    parameter integer SEED    = 1,
    parameter real    STEP_NS = 1.0,
    parameter string  PARAMS  = "params"
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [7:0] code,
    output logic       valid,
    output real        edges,
    output logic       bubbled
);

    localparam integer MAX_ORDER = 8;

    // =========================================================================
    // Parameter file
    // =========================================================================

    real    curve [0:MAX_ORDER];
    integer order         = -1;
    real    jitter_ns     = -1.0;
    real    bit1_ns       = -1.0;
    real    bit_ns        = -1.0;
    real    resolve_ns    = -1.0;
    real    aperture_ns   = -1.0;
    logic   loaded        = 1'b0;

    integer seed = SEED;

    task automatic read_parameters();
        string  file_name;
        string  line;
        string  key;
        integer file;
        integer fields;
        real    value [0:MAX_ORDER + 1];

        // A slice without its own file takes the shared +params= one, so
        // a pair can also be run matched.
        if (!$value$plusargs({PARAMS, "=%s"}, file_name)
            && !$value$plusargs("params=%s", file_name))
            $fatal(1, "slice_model: no +%s=FILE or +params=FILE given", PARAMS);
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "slice_model: cannot open %s", file_name);

        while ($fgets(line, file)) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            key    = "";
            fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f", key,
                             value[0], value[1], value[2], value[3], value[4],
                             value[5], value[6], value[7], value[8], value[9]);
            if (key == "")
                continue;
            if (fields < 2)
                $fatal(1, "slice_model: %s: no number after %s", file_name, key);

            if (key == "curve") begin
                if (fields - 1 > MAX_ORDER + 1)
                    $fatal(1, "slice_model: %s: curve above order %0d",
                           file_name, MAX_ORDER);
                order = fields - 2;
                for (int k = 0; k <= order; k++)
                    curve[k] = value[k];
            end
            else if (key == "jitter_fs")     jitter_ns   = value[0] * 1.0e-6;
            else if (key == "bit1_delay_ps") bit1_ns     = value[0] * 1.0e-3;
            else if (key == "bit_delay_ps")  bit_ns      = value[0] * 1.0e-3;
            else if (key == "resolve_ps")    resolve_ns  = value[0] * 1.0e-3;
            else if (key == "aperture_ps")   aperture_ns = value[0] * 1.0e-3;
            else
                $fatal(1, "slice_model: %s: unknown key %s", file_name, key);
        end
        $fclose(file);

        if (order < 0)         $fatal(1, "slice_model: %s: no curve", file_name);
        if (jitter_ns < 0.0)   $fatal(1, "slice_model: %s: no jitter_fs", file_name);
        if (bit1_ns < 0.0)     $fatal(1, "slice_model: %s: no bit1_delay_ps", file_name);
        if (bit_ns < 0.0)      $fatal(1, "slice_model: %s: no bit_delay_ps", file_name);
        if (resolve_ns < 0.0)  $fatal(1, "slice_model: %s: no resolve_ps", file_name);
        if (aperture_ns < 0.0) $fatal(1, "slice_model: %s: no aperture_ps", file_name);
        if (resolve_ns <= aperture_ns / 2.0)
            $fatal(1, "slice_model: %s: resolve_ps within the aperture", file_name);
    endtask

    // =========================================================================
    // Random numbers
    // =========================================================================

    function automatic real uniform();
        return (($random(seed) & 32'h7fff_ffff) + 1.0) / 2147483649.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // =========================================================================
    // Tuning curve
    // =========================================================================

    // f in GHz, u = (v - 0.4) / 0.4
    function automatic real frequency(input real v);
        real u;
        real f;
        u = (v - 0.4) / 0.4;
        f = 0.0;
        for (int k = order; k >= 0; k--)
            f = f * u + curve[k];
        return (f > 0.0) ? f : 0.0;
    endfunction

    // =========================================================================
    // Ring
    // =========================================================================

    // The ring position x counts edges, 16 a period. Phase k falls where
    // x - k is a multiple of 16 and rises 8 edges later. The counter is
    // clocked by the complement of phase 7, which rises where x + 1 is a
    // multiple of 16.
    real  x_start;
    real  x_end;
    real  t_start;
    logic clock;

    function automatic real position(input real t);
        return x_start + (x_end - x_start) * (t - t_start) / STEP_NS;
    endfunction

    initial begin
        read_parameters();
        x_start = 256.0 * uniform();
        x_end   = x_start;
        t_start = $realtime;
        clock   = $rtoi($floor((x_start + 1.0) / 8.0)) % 2;
        loaded  = 1'b1;
    end

    // Each step holds f(v) from its start (forward Euler), which delays f by
    // half a step. That is a fixed delay applied after the curve, so it is
    // linear and adds no distortion. The jitter is a random walk of the edge
    // times, sigma_T sqrt(f dt) over a step.
    always begin : integrate
        real    f;
        real    dx;
        integer m;

        wait (loaded);
        forever begin
            f  = frequency(vin);
            dx = 16.0 * f * STEP_NS
               + 16.0 * f * jitter_ns * $sqrt(f * STEP_NS) * normal();
            if (dx < 0.0)
                dx = 0.0;
            t_start = $realtime;
            x_end   = x_start + dx;

            // counter clock at the crossings of phase 7
            for (m = $rtoi($floor((x_start + 1.0) / 8.0)) + 1; 8.0 * m - 1.0 <= x_end; m++)
                clock <= #((8.0 * m - 1.0 - x_start) / dx * STEP_NS) m[0];

            #(STEP_NS);
            x_start = x_end;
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
    real        changed_a [1:4];
    real        changed_b [1:4];

    initial begin
        wait (loaded);
        counter_a = $random(seed);
        counter_b = $random(seed);
    end

    always @(clock or counter_a[1] or counter_b[1])
        if (clock)
            counter_a[1] <= #(bit1_ns) ~counter_b[1];

    always @(clock or counter_a[1] or counter_b[1])
        if (!clock)
            counter_b[1] <= #(bit1_ns) counter_a[1];

    for (genvar n = 2; n <= 4; n++) begin : bits
        always @(counter_b[n-1] or counter_a[n] or counter_b[n])
            if (counter_b[n-1])
                counter_a[n] <= #(bit_ns) ~counter_b[n];

        always @(counter_b[n-1] or counter_a[n] or counter_b[n])
            if (!counter_b[n-1])
                counter_b[n] <= #(bit_ns) counter_a[n];
    end

    for (genvar n = 1; n <= 4; n++) begin : toggles
        always @(counter_a[n]) changed_a[n] = $realtime;
        always @(counter_b[n]) changed_b[n] = $realtime;
    end

    // =========================================================================
    // Sense amplifiers
    // =========================================================================

    // A decision whose input crosses within half the aperture of the clock
    // edge is a coin toss. Fine phases are judged from the ring position and
    // its rate, counter bits from their last change, read once the window
    // has closed.
    logic [7:0] fine;
    logic [3:0] coarse_a;
    logic [3:0] coarse_b;
    integer     bubble_count         = 0;
    integer     counter_random_count = 0;

    always @(posedge clk) begin : sense
        real        t;
        real        x;
        real        rate;
        real        half;
        real        offset;
        logic [7:0] phases;
        logic [7:0] phases_open;
        logic [3:0] held_a;
        logic [3:0] held_b;
        logic [3:0] open_a;
        logic [3:0] open_b;

        if (loaded) begin
            t    = $realtime;
            x    = position(t);
            rate = (x_end - x_start) / STEP_NS;
            half = aperture_ns / 2.0;

            for (int k = 0; k < 8; k++) begin
                phases[k]      = $rtoi($floor((x - k) / 8.0)) % 2;
                offset         = (x - k) - 8.0 * $floor((x - k) / 8.0 + 0.5);
                phases_open[k] = (offset < 0.0 ? -offset : offset) < rate * half;
            end
            held_a = counter_a;
            held_b = counter_b;
            edges  = x;

            open_a = 4'b0;
            open_b = 4'b0;
            if (half > 0.0) begin
                #(half);
                for (int n = 1; n <= 4; n++) begin
                    open_a[n-1] = changed_a[n] > t - half;
                    open_b[n-1] = changed_b[n] > t - half;
                end
            end

            for (int k = 0; k < 8; k++)
                if (phases_open[k]) phases[k] = $random(seed) & 1;
            for (int n = 0; n < 4; n++) begin
                if (open_a[n]) held_a[n] = $random(seed) & 1;
                if (open_b[n]) held_b[n] = $random(seed) & 1;
            end

            bubbled              = |phases_open;
            bubble_count         = bubble_count + bubbled;
            for (int n = 0; n < 4; n++)
                counter_random_count = counter_random_count + open_a[n] + open_b[n];

            fine     <= #(resolve_ns - half) phases;
            coarse_a <= #(resolve_ns - half) held_a;
            coarse_b <= #(resolve_ns - half) held_b;
        end
    end

    // =========================================================================
    // Readout
    // =========================================================================

    readout digital (
        .clk      (clk),
        .rst_n    (rst_n),
        .fine     (fine),
        .coarse_a (coarse_a),
        .coarse_b (coarse_b),
        .code     (code),
        .valid    (valid)
    );

endmodule
