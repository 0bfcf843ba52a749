`timescale 1ns/1ps

module dtc_code_tb #(
    parameter int GAIN = 2048
);

    logic        clock = 1'b0;
    logic        reset_n;
    logic [15:0] accumulator_next = '0;
    logic [6:0]  code;

    int errors = 0;
    int checks = 0;
    int seed = 7;

    dtc_code #(.GAIN(GAIN)) dut (
        .clock(clock),
        .reset_n(reset_n),
        .accumulator_next(accumulator_next),
        .code(code)
    );

    function automatic int reference(int residue);
        real exact;
        int  rounded;
        exact = (GAIN / 32.0) * (1.0 - residue / 65536.0);
        rounded = int'($floor(exact + 0.5));
        return rounded > 127 ? 127 : rounded;
    endfunction

    task automatic expect_code(string what, int want);
        checks++;
        if ((^code) === 1'bx) begin
            errors++;
            $display("dtc_code unknown code at %s", what);
        end else if (code !== want) begin
            errors++;
            $display("dtc_code mismatch at %s: got %0d want %0d", what, code, want);
        end
    endtask

    task automatic apply(int residue);
        accumulator_next = 16'(residue);
        #1 clock = 1'b1;
        #1 clock = 1'b0;
        expect_code($sformatf("residue %0d", residue), reference(residue));
    endtask

    initial begin
        // reset state
        #0.5 reset_n = 1'b0;
        #0.5 expect_code("reset", reference(0));
        accumulator_next = 16'd16384;
        #1 clock = 1'b1;
        #1 clock = 1'b0;
        expect_code("clock in reset", reference(0));
        #1 reset_n = 1'b1;

        // the code waits for the edge
        accumulator_next = 16'd32768;
        #1 expect_code("before edge", reference(0));
        #1 clock = 1'b1;
        #1 clock = 1'b0;
        expect_code("after edge", reference(32768));

        // known answers for g = 64 codes
        if (GAIN == 2048) begin
            accumulator_next = 16'd16384;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            expect_code("known quarter", 48);
            accumulator_next = 16'd49152;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            expect_code("known three quarters", 16);
            accumulator_next = 16'd0;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            expect_code("known zero", 64);
            accumulator_next = 16'd65535;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            expect_code("known top", 0);
        end

        // corners and a fixed-seed sweep
        apply(0);
        apply(1);
        apply(32768);
        apply(65535);
        for (int residue = 0; residue < 65536; residue += 257)
            apply(residue);
        for (int i = 0; i < 2000; i++)
            apply($unsigned($random(seed)) % 65536);

        // asynchronous reset between edges
        #0.5 reset_n = 1'b0;
        #0.1 expect_code("async reset", reference(0));

        if (errors == 0)
            $display("dtc_code passed %0d checks", checks);
        else
            $fatal(1, "dtc_code failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
