`timescale 1ns/1ps

module loop_logic_tb #(
    parameter int NINT = 16,
    parameter int FRAC = 16384,
    parameter int GAIN = 2048,
    parameter int CYCLES = 600
);

    logic        feedback = 1'b0;
    logic        reset_n;
    logic        reset_seen = 1'b0;
    logic [11:0] dout;
    logic [4:0]  ratio;
    logic [6:0]  code;

    int errors = 0;
    int checks = 0;
    int accumulator = 0;
    int want_ratio;
    int want_code;

    loop_logic #(.NINT(NINT), .FRAC(FRAC), .GAIN(GAIN)) dut (
        .din({reset_n, feedback}),
        .dout(dout)
    );

    assign code = dout[11:5];
    assign ratio = dout[4:0];

    function automatic int reference_code(int residue);
        int rounded;
        rounded = int'($floor((GAIN / 32.0) * (1.0 - residue / 65536.0) + 0.5));
        return rounded > 127 ? 127 : rounded;
    endfunction

    task automatic expect_outputs(string what, int cycle, int ratio_wanted, int code_wanted);
        checks++;
        if ((^dout) === 1'bx) begin
            errors++;
            $display("loop_logic unknown output at %s cycle %0d: %b", what, cycle, dout);
        end else if (ratio !== ratio_wanted || code !== code_wanted) begin
            errors++;
            $display("loop_logic mismatch at %s cycle %0d: P %0d CODE %0d, want P %0d CODE %0d",
                     what, cycle, ratio, code, ratio_wanted, code_wanted);
        end
    endtask

    // any unknown output once reset has been asserted is an error
    always @(dout)
        if (reset_seen && (^dout) === 1'bx) begin
            errors++;
            $display("loop_logic output went unknown at %0t: %b", $time, dout);
        end

    task automatic run_cycles(int count, bit check_known);
        int period;
        for (int k = 1; k <= count; k++) begin
            #1.5 feedback = 1'b1;
            #0.5;
            accumulator += FRAC;
            want_ratio = NINT + (accumulator >= 65536);
            accumulator %= 65536;
            want_code = reference_code(accumulator);
            expect_outputs("edge", k, want_ratio, want_code);

            // known answers for a quarter step and g = 64 codes
            if (check_known && FRAC == 16384 && GAIN == 2048) begin
                period = k % 4;
                expect_outputs("known", k, period == 0 ? NINT + 1 : NINT, period == 0 ? 64 : 64 - 16 * period);
            end
            #2 feedback = 1'b0;
        end
    endtask

    initial begin
        // reset at power-up, with the feedback clock running
        #0.5 reset_n = 1'b0;
        reset_seen = 1'b1;
        #0.1 expect_outputs("reset", 0, NINT, reference_code(0));
        for (int k = 0; k < 4; k++) begin
            #1.5 feedback = 1'b1;
            #0.5 expect_outputs("clocked reset", k, NINT, reference_code(0));
            #2 feedback = 1'b0;
        end
        #1 reset_n = 1'b1;
        expect_outputs("release", 0, NINT, reference_code(0));

        run_cycles(CYCLES, 1'b1);

        // asynchronous reset between edges, then a second run from the reset state
        #1 reset_n = 1'b0;
        #0.1 expect_outputs("async reset", CYCLES, NINT, reference_code(0));
        #1 reset_n = 1'b1;
        accumulator = 0;
        run_cycles(CYCLES / 4, 1'b1);

        if (errors == 0)
            $display("loop_logic passed %0d checks", checks);
        else
            $fatal(1, "loop_logic failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
