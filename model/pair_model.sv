// =============================================================================
// pair_model.sv   Pseudo-differential pair of slice models
// =============================================================================

`timescale 1ns/1fs

module pair_model #(
    parameter integer SEED_POSITIVE = 1,
    parameter integer SEED_NEGATIVE = 2,
    parameter real    VCM           = 0.4
) (
    input  real    vd,
    input  logic   clk,
    input  logic   rst_n,
    output integer difference,
    output logic   valid
);

    real        vin_positive;
    real        vin_negative;
    logic [7:0] code_positive;
    logic [7:0] code_negative;
    logic       valid_positive;
    logic       valid_negative;
    real        edges_positive;
    real        edges_negative;
    logic       bubbled_positive;
    logic       bubbled_negative;

    assign vin_positive = VCM + vd / 2.0;
    assign vin_negative = VCM - vd / 2.0;

    // Each slice reads its own parameter file (+params_positive=FILE and
    // +params_negative=FILE), so the two can carry different curves.
    slice_model #(.SEED(SEED_POSITIVE), .PARAMS("params_positive")) positive (
        .vin     (vin_positive),
        .clk     (clk),
        .rst_n   (rst_n),
        .code    (code_positive),
        .valid   (valid_positive),
        .edges   (edges_positive),
        .bubbled (bubbled_positive)
    );

    slice_model #(.SEED(SEED_NEGATIVE), .PARAMS("params_negative")) negative (
        .vin     (vin_negative),
        .clk     (clk),
        .rst_n   (rst_n),
        .code    (code_negative),
        .valid   (valid_negative),
        .edges   (edges_negative),
        .bubbled (bubbled_negative)
    );

    // Code difference; the benches fit and apply the correction
    always @* begin
        difference = $signed({1'b0, code_positive}) - $signed({1'b0, code_negative});
        valid      = valid_positive & valid_negative;
    end

endmodule
