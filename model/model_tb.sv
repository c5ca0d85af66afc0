// =============================================================================
// model_tb.sv   Model testbench: DC agreement points and the tone record
// =============================================================================

`timescale 1ns/1fs

module model_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam real    CLOCK_NS  = 8.0;        // 125 MS/s
    localparam real    VCM       = 0.4;
    localparam integer SETTLE    = 8;          // samples dropped at each DC input
    localparam integer AVERAGE   = 256;        // samples averaged at each DC input
    localparam integer POINTS    = 17;         // static transfer, -0.8 V to +0.8 V
    localparam integer RECORD    = 16384;
    localparam integer BIN       = 31;
    localparam integer WARM_UP   = 16;         // tone samples dropped
    localparam real    PI        = 3.141592653589793;

    // =========================================================================
    // Pair
    // =========================================================================

    logic   clk   = 1'b0;
    logic   rst_n = 1'b0;
    real    vd    = 0.0;
    real    b1    = 0.0;
    real    b3    = 0.0;
    integer difference;
    real    corrected;
    logic   valid;

    pair_model #(.SEED_POSITIVE(101), .SEED_NEGATIVE(202), .VCM(VCM)) pair (
        .vd         (vd),
        .clk        (clk),
        .rst_n      (rst_n),
        .b1         (b1),
        .b3         (b3),
        .difference (difference),
        .corrected  (corrected),
        .valid      (valid)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // =========================================================================
    // Input drive
    // =========================================================================

    // The slices step on whole nanoseconds, so vd is updated half a step off
    // that grid to keep the order of the two processes out of the result.
    real level          = 0.0;
    real tone_amplitude = 0.0;
    real tone_ghz       = 0.0;
    real tone_start     = 0.0;

    initial begin
        #0.5;
        forever begin
            vd = level + tone_amplitude
                 * $sin(2.0 * PI * tone_ghz * ($realtime - tone_start));
            #1.0;
        end
    end

    // =========================================================================
    // Helpers
    // =========================================================================

    function automatic string label(input real v);
        string text;
        text = $sformatf("%.2f", v < 0.0 ? -v : v);
        for (int i = 0; i < text.len(); i++)
            if (text[i] == ".") text[i] = "p";
        if (v < 0.0)
            text = {"m", text};
        return text;
    endfunction

    task automatic expect_valid(input string where);
        if (valid !== 1'b1)
            $fatal(1, "model_tb: %s: code not valid at %.3f ns", where, $realtime);
    endtask

    // Mean of the positive slice's code at one input
    task automatic slice_mean(input real v, output real mean);
        real sum;
        level = 2.0 * (v - VCM);
        repeat (SETTLE) @(negedge clk);
        sum = 0.0;
        repeat (AVERAGE) begin
            @(negedge clk);
            expect_valid("agreement");
            sum = sum + pair.code_positive;
        end
        mean = sum / AVERAGE;
    endtask

    // Mean code difference of the pair at one differential input
    task automatic pair_mean(input real v, output real mean);
        real sum;
        level = v;
        repeat (SETTLE) @(negedge clk);
        sum = 0.0;
        repeat (AVERAGE) begin
            @(negedge clk);
            expect_valid("static transfer");
            sum = sum + difference;
        end
        mean = sum / AVERAGE;
    endtask

    // =========================================================================
    // Agreement inputs
    // =========================================================================

    real agree_inputs [$];

    task automatic add_list(input string text);
        string item;
        item = "";
        for (int i = 0; i <= text.len(); i++)
            if (i == text.len() || text[i] == "," || text[i] == " "
                || text[i] == "\t" || text[i] == "\n") begin
                if (item.len() > 0)
                    agree_inputs.push_back(item.atoreal());
                item = "";
            end else
                item = {item, text.substr(i, i)};
    endtask

    task automatic read_agree_inputs();
        string list;

        if ($value$plusargs("agree=%s", list))
            add_list(list);
        if (agree_inputs.size() == 0)
            agree_inputs = '{0.1, 0.4, 0.7};
    endtask

    // =========================================================================
    // Modes
    // =========================================================================

    task automatic agreement();
        real mean;
        read_agree_inputs();
        foreach (agree_inputs[i]) begin
            slice_mean(agree_inputs[i], mean);
            $display("model_code_%s = %.4f", label(agree_inputs[i]), mean);
        end
    endtask

    real inputs [POINTS];
    real means  [POINTS];

    task automatic tone(input string out_name);
        real    syy, sy4, sy6, sxy, sxy3;
        real    determinant;
        real    residual;
        real    worst;
        real    y;
        integer out;
        integer written;

        // static transfer
        for (int i = 0; i < POINTS; i++) begin
            inputs[i] = -0.8 + 1.6 * i / (POINTS - 1);
            pair_mean(inputs[i], y);
            means[i] = y;
            $display("static_y_%s = %.4f", label(inputs[i]), means[i]);
        end

        // least squares of vd = b1 y + b3 y^3
        syy = 0.0; sy4 = 0.0; sy6 = 0.0; sxy = 0.0; sxy3 = 0.0;
        for (int i = 0; i < POINTS; i++) begin
            y    = means[i];
            syy  = syy  + y * y;
            sy4  = sy4  + y ** 4;
            sy6  = sy6  + y ** 6;
            sxy  = sxy  + inputs[i] * y;
            sxy3 = sxy3 + inputs[i] * y ** 3;
        end
        determinant = syy * sy6 - sy4 * sy4;
        if (determinant == 0.0)
            $fatal(1, "model_tb: static transfer gives a singular fit");
        b1 = (sxy * sy6 - sy4 * sxy3) / determinant;
        b3 = (syy * sxy3 - sy4 * sxy) / determinant;

        worst = 0.0;
        for (int i = 0; i < POINTS; i++) begin
            residual = inputs[i] - b1 * means[i] - b3 * means[i] ** 3;
            if ((residual < 0.0 ? -residual : residual) > worst)
                worst = (residual < 0.0) ? -residual : residual;
        end
        $display("fit_b1 = %.9e", b1);
        $display("fit_b3 = %.9e", b3);
        $display("fit_worst_residual_v = %.6e", worst);

        // coherent tone, bin 31 of 16384
        out = $fopen(out_name, "w");
        if (out == 0)
            $fatal(1, "model_tb: cannot write %s", out_name);
        level          = 0.0;
        tone_ghz       = BIN / (RECORD * CLOCK_NS);
        tone_start     = $realtime;
        tone_amplitude = 0.8 * 10.0 ** (-1.0 / 20.0);
        repeat (WARM_UP) @(negedge clk);

        written = 0;
        repeat (RECORD) begin
            @(negedge clk);
            expect_valid("tone");
            $fdisplay(out, "%.9e", corrected);
            written = written + 1;
        end
        $fclose(out);
        $display("tone_hz = %.6f", tone_ghz * 1.0e9);
        $display("tone_amplitude_v = %.6f", tone_amplitude);
        $display("tone_samples = %0d", written);
    endtask

    // =========================================================================
    // Sequence
    // =========================================================================

    initial begin
        string mode;
        string out_name;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode=agreement|tone given");

        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        if (mode == "agreement")
            agreement();
        else if (mode == "tone") begin
            if (!$value$plusargs("out=%s", out_name))
                $fatal(1, "model_tb: tone mode needs +out=FILE");
            tone(out_name);
        end
        else
            $fatal(1, "model_tb: unknown mode %s", mode);
        $finish(0);
    end

endmodule
