`timescale 1ns/1ps

module lock_detect_tb #(
    parameter int STALL_CYCLES = 64
);

    logic clock = 1'b0;
    logic reset_n;
    logic toggle = 1'b0;
    logic restart = 1'b0;
    logic mask = 1'b0;
    logic calibrating = 1'b0;
    logic stall_clear = 1'b0;
    logic sign = 1'b0;
    logic locked;
    logic cal_stalled;

    int errors = 0;
    int checks = 0;

    lock_detect #(.STALL_CYCLES(STALL_CYCLES)) dut (.*);

    task automatic expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("lock_detect mismatch %s", what);
        end
    endtask

    task automatic tick();
        #1 clock = 1'b1;
        #1 clock = 1'b0;
    endtask

    // one period of the divided reference, high for the first half
    task automatic interval(int cycles);
        toggle = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            if (k == cycles / 2)
                toggle = 1'b0;
            tick();
        end
    endtask

    // the rising edge that opens an interval judges the one before it
    task automatic lock_up();
        restart = 1'b1;
        tick();
        restart = 1'b0;
        for (int k = 0; k < 32; k++)
            interval(4);
        expect_true("not locked after 31 intervals", !locked);
        interval(4);
        expect_true("locked after 32 intervals of 4", locked);
    endtask

    initial begin
        #0.5 reset_n = 1'b0;
        #0.5 expect_true("unlocked in reset", locked === 1'b0 && cal_stalled === 1'b0);
        #1 reset_n = 1'b1;

        // exactly 4 FB cycles
        lock_up();
        repeat (100) interval(4);
        expect_true("held over 100 intervals", locked);

        // one interval of 3
        interval(3);
        interval(4);
        expect_true("lost on an interval of 3", !locked);
        lock_up();

        // one interval of 5
        interval(5);
        interval(4);
        expect_true("lost on an interval of 5", !locked);

        // a 5 among 4s never locks
        restart = 1'b1;
        tick();
        restart = 1'b0;
        for (int k = 0; k < 200; k++)
            interval(k % 20 == 19 ? 5 : 4);
        expect_true("no lock with an interval of 5 in every 20", !locked);

        // masked intervals
        lock_up();
        mask = 1'b1;
        interval(5);
        interval(3);
        interval(7);
        mask = 1'b0;
        interval(4);
        expect_true("masked intervals keep lock", locked);
        repeat (4) interval(4);
        expect_true("lock after the mask", locked);

        // a stopped reference is not judged here
        toggle = 1'b1;
        repeat (40) tick();
        expect_true("stopped toggle leaves the flag to the monitor", locked);
        toggle = 1'b0;
        repeat (2) tick();
        lock_up();

        // constant SIGN during calibration
        calibrating = 1'b1;
        stall_clear = 1'b1;
        interval(4);
        stall_clear = 1'b0;
        sign = 1'b1;
        for (int k = 0; k < STALL_CYCLES / 4 - 2; k++)
            interval(4);
        expect_true("not stalled before the limit", !cal_stalled);
        repeat (4) interval(4);
        expect_true("stalled on a constant SIGN", cal_stalled);
        expect_true("a stalled SIGN is no loss of lock", locked);
        sign = 1'b0;
        tick();
        tick();
        expect_true("stall clears when SIGN toggles", !cal_stalled);

        // constant SIGN outside calibration
        calibrating = 1'b0;
        sign = 1'b1;
        repeat (STALL_CYCLES * 2) tick();
        expect_true("no stall outside calibration", !cal_stalled);

        if (errors == 0)
            $display("lock_detect passed %0d checks", checks);
        else
            $fatal(1, "lock_detect failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
