`timescale 1ns/1ps

module pll_logic_cosim_tb #(
    parameter int NINT = 16,
    parameter int FRAC = 3277,
    parameter int GAIN = 2071,
    parameter int CYCLES = 400
);

    logic        fb = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        trip = 1'b0;
    logic [42:0] dout;

    int errors = 0;
    int checks = 0;

    pll_logic_cosim #(.RESET_NINT(NINT), .RESET_FRAC(FRAC), .RESET_GAIN(GAIN)) dut (
        .din({trip, sign, ref_clk, rst_n, fb}),
        .dout(dout)
    );

    task automatic expect_equal(string what, longint got, longint want);
        checks++;
        if (got !== want) begin
            errors++;
            $display("pll_logic_cosim mismatch %s: got %0d want %0d", what, got, want);
        end
    endtask

    function automatic int reference_code(int residue);
        int rounded;
        rounded = int'($floor((GAIN / 32.0) * (1.0 - residue / 65536.0) + 0.5));
        return rounded > 127 ? 127 : rounded;
    endfunction

    // closed-loop controls, bits 26 to 35: enable, arm, hold, prop_enable, preset_int, preset_prop,
    // cut, force_up, force_down, out_enable
    localparam logic [9:0] CLOSED_LOOP = 10'b1000001001;

    task automatic expect_controls(string what);
        expect_equal({what, " controls"}, dout[35:26], CLOSED_LOOP);
        expect_equal({what, " band trim bal"}, dout[25:14], {4'd8, 4'd8, 4'd8});
    endtask

    always #2 ref_clk = !ref_clk;

    int accumulator = 0;
    int ratio_wanted;

    initial begin
        // controls hold their manual values through reset
        repeat (4) begin
            #1.5 fb = 1'b1;
            #2.5 fb = 1'b0;
        end
        expect_controls("in reset");
        expect_equal("ratio in reset", dout[4:0], NINT);
        expect_equal("code in reset", dout[11:5], reference_code(0));
        rst_n = 1'b1;

        // the FB domain leaves reset on the second FB edge
        repeat (2) begin
            #1.5 fb = 1'b1;
            #2.5 fb = 1'b0;
        end
        expect_equal("ratio after release", dout[4:0], NINT);
        for (int k = 1; k <= CYCLES; k++) begin
            #1.5 fb = 1'b1;
            #0.5;
            accumulator += FRAC;
            ratio_wanted = NINT + (accumulator >= 65536);
            accumulator %= 65536;
            expect_equal($sformatf("ratio at edge %0d", k), dout[4:0], ratio_wanted);
            expect_equal($sformatf("code at edge %0d", k), dout[11:5], reference_code(accumulator));
            #2 fb = 1'b0;
        end
        expect_controls("after the run");

        // manual mode takes no action on a watchdog trip
        trip = 1'b1;
        repeat (40) begin
            #1.5 fb = 1'b1;
            #2.5 fb = 1'b0;
        end
        expect_controls("with the watchdog tripped");
        trip = 1'b0;
        expect_equal("no unknown output", (^dout) === 1'bx, 0);

        if (errors == 0)
            $display("pll_logic_cosim passed %0d checks", checks);
        else
            $fatal(1, "pll_logic_cosim failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
