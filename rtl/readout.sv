// =============================================================================
// readout.sv   Coarse-fine decode and first difference
// =============================================================================

`timescale 1ns/1ps

module readout (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] fine,
    input  logic [3:0] coarse_a,
    input  logic [3:0] coarse_b,
    output logic [7:0] code,
    output logic       valid
);

    logic [7:0] phase;
    logic [7:1] same;
    logic [2:0] agreeing;
    logic [3:0] coarse;
    logic [7:0] sample;
    logic [7:0] previous;
    logic [1:0] held;

    // Phases counted from the counter's clock
    // The counter is clocked by phase 7, so the complement of sampled phase
    // 7 leads the order and selects A or B. The edge that toggles a counter
    // then also moves the selection away from it, and the hold is the whole
    // buffer and latch delay at any ring frequency.
    assign phase = {fine[6:0], ~fine[7]};

    // Fine decode
    // A population count relative to the leading phase rather than a
    // thermometer search, so that a bubble next to the travelling edge costs
    // one code at most.
    assign same     = phase[7:1] ~^ {7{phase[0]}};
    assign agreeing = same[1] + same[2] + same[3] + same[4] + same[5]
                    + same[6] + same[7];

    // Mux chain
    assign coarse[0] = phase[0] ? coarse_b[0] : coarse_a[0];
    for (genvar n = 1; n < 4; n++) begin : chain
        assign coarse[n] = coarse[n-1] ? coarse_b[n] : coarse_a[n];
    end

    // Sample, difference, valid
    // The ring counter is never reset, so the first difference after reset
    // is meaningless. Code stays 0 until both registers hold real samples.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sample   <= 8'd0;
            previous <= 8'd0;
            held     <= 2'b00;
            code     <= 8'd0;
            valid    <= 1'b0;
        end else begin
            sample   <= {coarse, phase[0], agreeing};
            previous <= sample;
            held     <= {held[0], 1'b1};
            code     <= held[1] ? sample - previous : 8'd0;
            valid    <= held[1];
        end
    end

endmodule
