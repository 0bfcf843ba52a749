`timescale 1ns/1ps

module dtc_code #(
    parameter int GAIN = 0
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [15:0] accumulator_next,
    output logic [6:0]  code
);

    // gain has 5 fractional bits and the residue 16, so the product is scaled by 2^21
    localparam logic [28:0] HALF = 29'd1 << 20;
    localparam logic [7:0] CODE_AT_ZERO = 8'(((GAIN * 65536) + (1 << 20)) >> 21);
    localparam logic [6:0] RESET_CODE = CODE_AT_ZERO > 8'd127 ? 7'd127 : CODE_AT_ZERO[6:0];

    logic [16:0] residue;
    logic [28:0] product;
    logic [7:0]  rounded;

    assign residue = 17'd65536 - 17'(accumulator_next);
    assign product = 29'(GAIN) * 29'(residue) + HALF;
    assign rounded = product[28:21];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            code <= RESET_CODE;
        else
            code <= rounded > 8'd127 ? 7'd127 : rounded[6:0];
    end

endmodule
