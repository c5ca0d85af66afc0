// =============================================================================
// readout_cosim.sv   Readout with one input and one output vector
// =============================================================================

`timescale 1ns/1ps

module readout_cosim (
    input  logic [17:0] in,
    output logic [8:0]  out
);

    logic clock;

    // An adc_bridge reports a node between its thresholds as unknown, so
    // every clock edge arrives as 0, X, 1, which Verilog takes as two rising
    // edges. Only a clean 1 counts as high.
    assign clock = (in[17] === 1'b1);

    readout core (
        .clk      (clock),
        .rst_n    (in[16]),
        .fine     (in[15:8]),
        .coarse_a (in[7:4]),
        .coarse_b (in[3:0]),
        .code     (out[8:1]),
        .valid    (out[0])
    );

endmodule
