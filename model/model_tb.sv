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
    integer difference;
    logic   valid;

    pair_model #(.SEED_POSITIVE(101), .SEED_NEGATIVE(202), .VCM(VCM)) pair (
        .vd         (vd),
        .clk        (clk),
        .rst_n      (rst_n),
        .difference (difference),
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

    // Static transfer, one line "static VD MEAN" a point
    task automatic transfer();
        real v;
        real mean;
        for (int i = 0; i < POINTS; i++) begin
            v = -0.8 + 1.6 * i / (POINTS - 1);
            pair_mean(v, mean);
            $display("static %.6f %.6f", v, mean);
        end
    endtask

    // Code difference over a coherent tone, bin 31 of 16384, one a line
    task automatic tone(input string out_name);
        integer out;
        integer written;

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
            $fdisplay(out, "%0d", difference);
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
            $fatal(1, "model_tb: no +mode=agreement|transfer|tone given");
        if (mode == "tone" && !$value$plusargs("out=%s", out_name))
            $fatal(1, "model_tb: tone mode needs +out=FILE");

        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        if (mode == "agreement")
            agreement();
        else if (mode == "transfer")
            transfer();
        else if (mode == "tone") begin
            transfer();
            tone(out_name);
        end
        else
            $fatal(1, "model_tb: unknown mode %s", mode);
        $finish(0);
    end

endmodule
