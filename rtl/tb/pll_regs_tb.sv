`timescale 1ns/1ps

module pll_regs_tb;

    logic        ref_clk = 1'b0;
    logic        reset_n;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        reg_refused;
    logic [3:0]  refused_address;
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

    // a write of the refused bit to STATUS clears the flag and the kept address
    task automatic clear();
        write(11, 16'h0040);
        expect_equal("flag cleared", reg_refused, 0);
        expect_equal("address cleared", refused_address, 0);
    endtask

    task automatic refused(string what, int address, int data);
        clear();
        take(1'b1);
        write(address, data);
        expect_equal({what, " refused"}, reg_refused, 1);
        expect_equal({what, " address kept"}, refused_address, address);
        take(1'b0);
        for (int address = 0; address < 11; address++)
            expect_equal($sformatf("%s leaves register %0d", what, address), now[address], snapshot[address]);
        clear();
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

        // each half of the channel is accepted alone while stopped, whatever the other half holds
        accepted("integer 18 with a fraction", 1, 18);
        accepted("fraction with integer 18", 2, 819);
        accepted("integer 31", 1, 31);
        accepted("integer 12", 1, 12);
        refused("integer with high bits", 1, 16'h0110);

        // the pair is checked at START and at MANUAL
        accepted("integer 18", 1, 18);
        refused("start with 18 + 819/65536", 0, 3);
        refused("manual with 18 + 819/65536", 0, 5);
        expect_equal("not started", start, 0);
        accepted("integer 11", 1, 11);
        accepted("fraction 0", 2, 0);
        refused("start with 11", 0, 3);
        accepted("integer 19", 1, 19);
        refused("start with 19", 0, 3);
        accepted("integer 17", 1, 17);
        accepted("fraction 62259", 2, 62259);
        accepted("enable alone", 0, 1);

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
        refused("gain read-only", 12, 0);
        refused("refused address read-only", 15, 0);
        accepted("band 15", 6, 15);
        accepted("mu mode 2", 4, 2);
        accepted("dtc trim 3", 9, 3);
        accepted("start with 17.95", 0, 3);
        expect_equal("enable", enable, 1);
        expect_equal("start", start, 1);

        // fields that FB logic reads are refused while the sequencer runs
        refused("fraction while running", 2, 100);
        refused("integer while running", 1, 13);
        refused("gain while running", 3, 100);
        refused("mu mode while running", 4, 3);
        refused("override while running", 5, 1);
        refused("band while running", 6, 9);
        refused("trim while running", 7, 9);
        refused("bal while running", 8, 9);
        refused("manual while running", 10, 1);
        accepted("dtc trim while running", 9, 2);

        // the first refused address stays, with the flag, until STATUS clears them
        write(4, 1);
        write(9, 1);
        write(6, 1);
        expect_equal("flag kept after an accepted write", reg_refused, 1);
        expect_equal("first address kept", refused_address, 4);
        read(15, value);
        expect_equal("refused address read", value, 4);
        write(11, 16'h0000);
        expect_equal("STATUS without the bit leaves the flag", reg_refused, 1);

        // status through the synchroniser
        read(11, value);
        expect_equal("status", value, (16'h0a05 & ~16'h0040) | 16'h0040);
        clear();
        read(11, value);
        expect_equal("status after clearing", value, 16'h0a05 & ~16'h0040);
        read(12, value);
        expect_equal("gain read", value, 2071);
        read(13, value);
        expect_equal("codes read", value, 12'h8a7);
        read(14, value);
        expect_equal("gain count read", value, 80);

        // manual mode takes the codes but not the channel or the gain
        accepted("control stopped", 0, 1);
        accepted("fraction while stopped", 2, 100);
        accepted("manual", 0, 5);
        accepted("band in manual mode", 6, 3);
        accepted("manual controls in manual mode", 10, 17);
        refused("gain in manual mode", 3, 100);
        refused("fraction in manual mode", 2, 200);

        if (errors == 0)
            $display("pll_regs passed %0d checks", checks);
        else
            $fatal(1, "pll_regs failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
