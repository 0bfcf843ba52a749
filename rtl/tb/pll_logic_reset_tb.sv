`timescale 1ns/1ps

module pll_logic_reset_tb #(
    parameter int RESET_NINT = 16,
    parameter int RESET_FRAC = 3277,
    parameter int RESET_GAIN = 2071,
    parameter int RESET_MANUAL = 0,
    parameter int RESET_START = 0
);

    logic        fb = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sign = 1'b0;
    logic        trip = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic [4:0]  ratio;
    logic [6:0]  code;
    logic [1:0]  dtc_trim;
    logic [3:0]  band;
    logic [3:0]  bal;
    logic [3:0]  trim;
    logic        enable;
    logic        arm;
    logic        sync;
    logic        hold;
    logic        prop_enable;
    logic        preset_int;
    logic        preset_prop;
    logic        cut;
    logic        force_up;
    logic        force_down;
    logic        out_enable;
    logic        locked;
    logic        ref_lost;
    logic        cal_done;
    logic        cal_failed;
    logic        trim_rail;
    logic        cal_stalled;
    logic        gain_saturated;
    logic        bal_saturated;
    logic        reg_refused;

    pll_logic #(
        .RESET_NINT(RESET_NINT),
        .RESET_FRAC(RESET_FRAC),
        .RESET_GAIN(RESET_GAIN),
        .RESET_MANUAL(RESET_MANUAL),
        .RESET_START(RESET_START)
    ) dut (.*);

    // both clocks run before, during and after reset, FB slightly off the reference
    always #2 ref_clk = !ref_clk;
    initial begin
        #0.3;
        forever #1.95 fb = !fb;
    end

    localparam int WIDTH = 62;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;

    assign outputs = {reg_rdata, ratio, code, dtc_trim, band, bal, trim, enable, arm, sync, hold, prop_enable,
                      preset_int, preset_prop, cut, force_up, force_down, out_enable, locked, ref_lost,
                      cal_done, cal_failed, trim_rail, cal_stalled, gain_saturated, bal_saturated, reg_refused};

    task automatic inspect(string when);
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                if (!unknown[i])
                    $display("pll_logic_reset unknown output bit %0d %s", i, when);
                unknown[i] = 1'b1;
            end
    endtask

    // every change of any output is inspected from the first check in reset to the end
    bit watching = 0;
    string phase = "in reset at power-up";

    always @(outputs)
        if (watching)
            inspect(phase);

    int count;

    initial begin
        #20 inspect("in reset at power-up");
        watching = 1;
        #1 rst_n = 1'b1;
        phase = "after the first release";
        #0.1 inspect("at release");
        #40 inspect("10 cycles after release");

        // start the loop, then reset it again mid-run
        @(negedge ref_clk);
        reg_address = 4'd0;
        reg_wdata = 16'd3;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        #2000 rst_n = 1'b0;
        phase = "in reset mid-run";
        #20 inspect("in reset mid-run");
        #1 rst_n = 1'b1;
        phase = "after the second release";
        #0.1 inspect("at the second release");
        #40 inspect("10 cycles after the second release");
        #400 inspect("100 cycles after the second release");

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        if (count == 0)
            $display("pll_logic_reset passed");
        $finish;
    end

endmodule
