`timescale 1ns/1ps

module mash1_tb #(
    parameter int NINT = 16,
    parameter int FRAC = 4096,
    parameter int CYCLES = 400,
    parameter int PERIOD_CYCLES = 16
);

    logic        clock = 1'b0;
    logic        reset_n;
    logic [15:0] accumulator;
    logic [15:0] accumulator_next;
    logic        carry;
    logic [4:0]  ratio;

    int errors = 0;
    int checks = 0;
    int carries = 0;
    int last_carry = 0;
    longint total;

    mash1 #(.NINT(NINT), .FRAC(FRAC)) dut (
        .clock(clock),
        .reset_n(reset_n),
        .accumulator(accumulator),
        .accumulator_next(accumulator_next),
        .carry(carry),
        .ratio(ratio)
    );

    task automatic expect_equal(string what, longint got, longint want, int cycle);
        checks++;
        if (got !== want) begin
            errors++;
            $display("mash1 mismatch cycle %0d %s: got %0d want %0d", cycle, what, got, want);
        end
    endtask

    initial begin
        // reset state
        // $isunknown of a vector wider than 32 bits is wrong in this Icarus, so the checks use the xor reduction
        #0.5 reset_n = 1'b0;
        #0.5;
        if ((^{accumulator, accumulator_next, carry, ratio}) === 1'bx) begin
            errors++;
            $display("mash1 unknown output in reset");
        end
        expect_equal("reset ratio", ratio, NINT, 0);
        expect_equal("reset accumulator", accumulator, 0, 0);
        expect_equal("reset next", accumulator_next, FRAC, 0);

        #2 reset_n = 1'b1;

        for (int k = 1; k <= CYCLES; k++) begin
            #2 clock = 1'b1;
            #1;
            total = longint'(k) * FRAC;
            if ((^{accumulator, accumulator_next, carry, ratio}) === 1'bx) begin
                errors++;
                $display("mash1 unknown output cycle %0d", k);
            end
            expect_equal("accumulator", accumulator, total % 65536, k);
            expect_equal("next", accumulator_next, (total + FRAC) % 65536, k);
            expect_equal("carry", carry, total / 65536 - (total - FRAC) / 65536, k);
            expect_equal("ratio", ratio, NINT + carry, k);
            if (carry) begin
                carries++;
                if (PERIOD_CYCLES > 0)
                    expect_equal("carry spacing", k - last_carry, PERIOD_CYCLES, k);
                last_carry = k;
            end
            #1 clock = 1'b0;
        end

        // carry count over the run
        expect_equal("carries", carries, longint'(CYCLES) * FRAC / 65536, CYCLES);

        // asynchronous reset between edges
        #1 reset_n = 1'b0;
        #0.1;
        expect_equal("async reset ratio", ratio, NINT, CYCLES);
        expect_equal("async reset accumulator", accumulator, 0, CYCLES);
        expect_equal("async reset carry", carry, 0, CYCLES);

        if (errors == 0)
            $display("mash1 passed %0d checks", checks);
        else
            $fatal(1, "mash1 failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
