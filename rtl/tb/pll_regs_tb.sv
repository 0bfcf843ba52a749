`timescale 1ns/1ps

module pll_regs_tb;

    logic        ref_clk = 1'b0;
    logic        reset_n;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        reg_refused;
    logic [15:0] status = 16'h0a05;
    logic [11:0] gain = 12'd2071;
    logic [11:0] codes = 12'h8a7;
    logic [11:0] gain_count = 12'd80;
    logic        enable;
    logic        start;
    logic        manual;
    logic [4:0]  nint;
    logic [15:0] frac;
    logic [11:0] gain_init;
    logic [1:0]  mu_mode;
    logic [2:0]  overrides;
    logic [3:0]  band;
    logic [3:0]  trim;
    logic [3:0]  bal;
    logic [1:0]  dtc_trim;
    logic [5:0]  manual_controls;

    int errors = 0;
    int checks = 0;

    pll_regs #(.RESET_NINT(16), .RESET_FRAC(3277), .RESET_GAIN(2071)) dut (.*);

    always #2 ref_clk = !ref_clk;

    task automatic expect_equal(string what, longint got, longint want);
        checks++;
        if (got !== want) begin
            errors++;
            $display("pll_regs mismatch %s: got %0d want %0d", what, got, want);
        end
    endtask

    task automatic write(int address, int data);
        @(negedge ref_clk);
        reg_address = 4'(address);
        reg_wdata = 16'(data);
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read(int address, output int data);
        @(negedge ref_clk);
        reg_address = 4'(address);
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    // every readable register, so that a refused write can be shown to change nothing
    int snapshot[16];
    int now[16];
    int value;

    task automatic take(bit into_snapshot);
        int data;
        for (int address = 0; address < 11; address++) begin
            read(address, data);
            if (into_snapshot)
                snapshot[address] = data;
            else
                now[address] = data;
        end
    endtask

    task automatic refused(string what, int address, int data);
        take(1'b1);
        write(address, data);
        expect_equal({what, " refused"}, reg_refused, 1);
        take(1'b0);
        for (int address = 0; address < 11; address++)
            expect_equal($sformatf("%s leaves register %0d", what, address), now[address], snapshot[address]);
    endtask

    task automatic accepted(string what, int address, int data);
        write(address, data);
        expect_equal({what, " accepted"}, reg_refused, 0);
        read(address, value);
        expect_equal({what, " read back"}, value, data);
    endtask

    initial begin
        #0.5 reset_n = 1'b0;
        #5 reset_n = 1'b1;
        expect_equal("reset nint", nint, 16);
        expect_equal("reset frac", frac, 3277);
        expect_equal("reset gain", gain_init, 2071);
        expect_equal("reset enable", enable, 0);

        // channels inside 3.0..4.5 GHz
        accepted("channel 12", 1, 12);
        accepted("channel 12 + 1/80", 2, 819);
        accepted("channel 17 + frac", 1, 17);
        accepted("channel 17.95", 2, 62259);
        accepted("channel 16", 2, 0);
        accepted("channel 18", 1, 18);

        // channels outside
        refused("fraction above 4.5 GHz", 2, 1);
        accepted("channel 17", 1, 17);
        accepted("channel 17 + 1/2", 2, 32768);
        refused("integer 18 with a fraction", 1, 18);
        refused("integer 19", 1, 19);
        refused("integer 11", 1, 11);
        refused("integer 0", 1, 0);
        refused("integer 31", 1, 31);
        refused("integer with high bits", 1, 16'h0110);

        // codes out of range
        refused("gain of 13 bits", 3, 4096);
        accepted("gain of 12 bits", 3, 4095);
        refused("band 16", 6, 16);
        refused("trim 16", 7, 16);
        refused("bal 16", 8, 16);
        refused("dtc trim 4", 9, 4);
        refused("mu mode 4", 4, 4);
        refused("override bit 3", 5, 8);
        refused("control bit 3", 0, 8);
        refused("manual bit 6", 10, 64);
        refused("status is read-only", 11, 0);
        refused("unused address", 15, 0);
        accepted("band 15", 6, 15);
        accepted("dtc trim 3", 9, 3);
        accepted("control", 0, 3);
        expect_equal("enable", enable, 1);
        expect_equal("start", start, 1);

        // channel and gain are static while the sequencer runs
        refused("fraction while running", 2, 100);
        refused("integer while running", 1, 13);
        refused("gain while running", 3, 100);
        accepted("band while running", 6, 9);

        // status through the synchroniser
        read(11, value);
        expect_equal("status", value, 16'h0a05 & ~16'h0040);
        refused("a refused write shows in status", 1, 19);
        read(11, value);
        expect_equal("refused flag in status", value[6], 1);
        read(12, value);
        expect_equal("gain read", value, 2071);
        read(13, value);
        expect_equal("codes read", value, 12'h8a7);
        read(14, value);
        expect_equal("gain count read", value, 80);

        accepted("control stopped", 0, 1);
        accepted("fraction while stopped", 2, 100);

        if (errors == 0)
            $display("pll_regs passed %0d checks", checks);
        else
            $fatal(1, "pll_regs failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
