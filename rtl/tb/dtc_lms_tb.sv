`timescale 1ns/1ps

module dtc_lms_tb #(
    parameter int FRAC = 3277,
    parameter real TRUE_GAIN = 70.0,
    parameter int START_GAIN = 1792,
    parameter int UPDATES = 3072
);

    logic        clock = 1'b0;
    logic        reset_n;
    logic [15:0] accumulator_next = '0;
    logic        sign = 1'b0;
    logic [1:0]  mu_mode = 2'd0;
    logic        gain_load = 1'b0;
    logic [11:0] gain_init = 12'(START_GAIN);
    logic        gain_update = 1'b0;
    logic        bal_load = 1'b0;
    logic [3:0]  bal_init = 4'd8;
    logic        bal_update = 1'b0;
    logic        scale_start = 1'b0;
    logic [20:0] scale_numerator = '0;
    logic [20:0] scale_denominator = 21'd1;
    logic [6:0]  code;
    logic [11:0] gain;
    logic [3:0]  bal;
    logic        coarse;
    logic        scale_done;
    logic        gain_saturated;
    logic        bal_saturated;
    logic        code_clamped;

    int errors = 0;
    int checks = 0;
    int seed = 11;

    dtc_lms #(.RESET_GAIN(START_GAIN)) dut (.*);

    task automatic expect_equal(string what, longint got, longint want);
        checks++;
        if (got !== want) begin
            errors++;
            $display("dtc_lms mismatch %s: got %0d want %0d", what, got, want);
        end
    endtask

    task automatic expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("dtc_lms mismatch %s", what);
        end
    endtask

    function automatic int reference_code(int gain_value, int residue);
        int rounded;
        rounded = int'($floor((gain_value / 32.0) * (1.0 - residue / 65536.0) + 0.5));
        return rounded > 127 ? 127 : rounded;
    endfunction

    task automatic tick();
        #2 clock = 1'b1;
        #2 clock = 1'b0;
    endtask

    // loop stand-in
    // FB is early (SIGN = 1) when the code used exceeds true_gain * (1 - residue). The loop removes
    // the mean error, and a higher BAL moves the lock point so that FB comes later.
    int  used_code[3];
    int  used_residue[3];
    real offset_codes = 0.0;
    real bal_step_codes = 0.0;
    int  bal_balanced = 8;

    function automatic bit loop_sign(int code_value, int residue, int gain_value, int bal_value);
        real error;
        error = code_value - TRUE_GAIN * (1.0 - residue / 65536.0) - (gain_value / 32.0 - TRUE_GAIN) / 2.0
                + offset_codes - (bal_value - bal_balanced) * bal_step_codes;
        return error > 0.0;
    endfunction

    task automatic run_loop(int cycles);
        for (int k = 0; k < cycles; k++) begin
            accumulator_next = accumulator_next + 16'(FRAC);
            tick();
            used_code[2] = used_code[1];
            used_residue[2] = used_residue[1];
            used_code[1] = code;
            used_residue[1] = accumulator_next;
            // the next edge reads the sign of the code launched one edge ago
            sign = loop_sign(used_code[2], used_residue[2], gain, bal);
        end
    endtask

    int gain_before;
    int gain_after;
    int residue;

    initial begin
        // reset
        #0.5 reset_n = 1'b0;
        #0.5 expect_equal("reset code", code, reference_code(START_GAIN, 0));
        expect_equal("reset gain", gain, START_GAIN);
        #1 reset_n = 1'b1;

        // code one cycle ahead, registered on the edge
        for (int k = 0; k < 300; k++) begin
            residue = $unsigned($random(seed)) % 65536;
            accumulator_next = 16'(residue);
            tick();
            expect_equal($sformatf("code at residue %0d", residue), code, reference_code(START_GAIN, residue));
        end
        accumulator_next = 16'd0;
        tick();
        expect_equal("code at zero residue", code, reference_code(START_GAIN, 0));
        accumulator_next = 16'd32768;
        #1 expect_equal("code before the edge", code, reference_code(START_GAIN, 0));
        tick();
        expect_equal("code after the edge", code, reference_code(START_GAIN, 32768));

        // sign convention
        // SIGN = 1 with a residue above 1/2 says the DTC delay is too short, so g must rise
        gain_load = 1'b1;
        tick();
        gain_load = 1'b0;
        gain_update = 1'b1;
        accumulator_next = 16'd49152;
        tick();
        tick();
        sign = 1'b1;
        gain_before = gain;
        tick();
        expect_equal("g rises on an early FB above 1/2", gain, gain_before + 4);
        accumulator_next = 16'd16384;
        tick();
        tick();
        sign = 1'b0;
        gain_before = gain;
        tick();
        expect_equal("g rises on a late FB below 1/2", gain, gain_before + 4);
        sign = 1'b1;
        gain_before = gain;
        tick();
        expect_equal("g falls on an early FB below 1/2", gain, gain_before - 4);
        gain_update = 1'b0;

        // step size switches after 1024 updates
        gain_load = 1'b1;
        tick();
        gain_load = 1'b0;
        gain_update = 1'b1;
        for (int k = 0; k < 1100; k++) begin
            accumulator_next = 16'($unsigned($random(seed)));
            sign = $random(seed);
            gain_before = gain;
            expect_equal($sformatf("coarse flag at update %0d", k), coarse, k < 1024);
            tick();
            expect_equal($sformatf("step at update %0d", k), gain_before > gain ? gain_before - gain : gain - gain_before,
                         k < 1024 ? 4 : 1);
        end

        // fixed and frozen steps
        mu_mode = 2'd1;
        gain_before = gain;
        tick();
        expect_equal("fixed coarse step", gain_before > gain ? gain_before - gain : gain - gain_before, 4);
        mu_mode = 2'd3;
        gain_before = gain;
        repeat (20) begin
            sign = $random(seed);
            tick();
        end
        expect_equal("frozen gain", gain, gain_before);
        mu_mode = 2'd0;
        gain_update = 1'b0;

        // gain saturation
        gain_init = 12'd4000;
        gain_load = 1'b1;
        tick();
        gain_load = 1'b0;
        gain_update = 1'b1;
        accumulator_next = 16'd60000;
        tick();
        tick();
        sign = 1'b1;
        repeat (40) tick();
        expect_equal("gain at the top rail", gain, 4095);
        expect_true("gain saturated at the top", gain_saturated);
        gain_init = 12'd100;
        gain_load = 1'b1;
        tick();
        gain_load = 1'b0;
        expect_true("gain not saturated inside", !gain_saturated);
        sign = 1'b0;
        repeat (40) tick();
        expect_equal("gain at the bottom rail", gain, 0);
        expect_true("gain saturated at the bottom", gain_saturated);
        gain_update = 1'b0;

        // code clamp
        gain_init = 12'd4095;
        gain_load = 1'b1;
        accumulator_next = 16'd0;
        tick();
        gain_load = 1'b0;
        tick();
        expect_equal("clamped code", code, 127);
        expect_true("code clamp flagged", code_clamped);

        // bal saturation
        bal_load = 1'b1;
        tick();
        bal_load = 1'b0;
        expect_true("bal not saturated at the middle", !bal_saturated);
        bal_update = 1'b1;
        sign = 1'b1;
        repeat (128 * 9) tick();
        expect_equal("bal at the top rail", bal, 15);
        expect_true("bal saturated", bal_saturated);
        sign = 1'b0;
        repeat (128 * 16) tick();
        expect_equal("bal at the bottom rail", bal, 0);
        expect_true("bal saturated at the bottom", bal_saturated);
        bal_update = 1'b0;

        // period ratio scaling
        gain_init = 12'd2240;
        gain_load = 1'b1;
        tick();
        gain_load = 1'b0;
        scale_numerator = {5'd16, 16'd8192 + 16'd164};
        scale_denominator = {5'd16, 16'd164};
        scale_start = 1'b1;
        tick();
        scale_start = 1'b0;
        for (int k = 0; k < 40 && !scale_done; k++)
            tick();
        expect_true("scaling finished", scale_done);
        expect_equal("scaled gain", gain,
                     longint'($floor(2240.0 * (16.0 + 8356.0 / 65536.0) / (16.0 + 164.0 / 65536.0) + 0.5)));

        // closed loop from 80 % of the true gain, with a sampler offset that BAL removes
        gain_init = 12'(START_GAIN);
        bal_init = 4'd8;
        gain_load = 1'b1;
        bal_load = 1'b1;
        tick();
        gain_load = 1'b0;
        bal_load = 1'b0;
        offset_codes = 1.5;
        bal_step_codes = 0.6;
        bal_balanced = 8;
        gain_update = 1'b1;
        bal_update = 1'b1;
        run_loop(UPDATES);
        gain_update = 1'b0;
        bal_update = 1'b0;
        gain_after = gain;
        expect_true($sformatf("g within 2 %% of %0.2f codes, got %0.3f", TRUE_GAIN, gain_after / 32.0),
                    gain_after / 32.0 > TRUE_GAIN * 0.98 && gain_after / 32.0 < TRUE_GAIN * 1.02);
        expect_true($sformatf("bal moved against the offset, got %0d", bal), bal >= 10 && bal <= 11);

        if (errors == 0)
            $display("dtc_lms passed %0d checks", checks);
        else
            $fatal(1, "dtc_lms failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
