`timescale 1ns/1ps

module loop_logic #(
    parameter int NINT = 16,
    parameter int FRAC = 3277,
    parameter int GAIN = 2071
) (
    input  logic [1:0]  din,
    output logic [11:0] dout
);

    logic        feedback;
    logic        reset_n;
    logic [15:0] accumulator;
    logic [15:0] accumulator_next;
    logic        carry;
    logic [4:0]  ratio;
    logic [6:0]  code;

    assign {reset_n, feedback} = din;

    mash1 #(.NINT(NINT), .FRAC(FRAC)) modulator (
        .clock(feedback),
        .reset_n(reset_n),
        .accumulator(accumulator),
        .accumulator_next(accumulator_next),
        .carry(carry),
        .ratio(ratio)
    );

    dtc_code #(.GAIN(GAIN)) delay_code (
        .clock(feedback),
        .reset_n(reset_n),
        .accumulator_next(accumulator_next),
        .code(code)
    );

    assign dout = {code, ratio};

endmodule
