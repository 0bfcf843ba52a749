`timescale 1ns/1ps

module pll_seq_tb #(
    parameter int NINT = 16,
    parameter int FRAC = 3277,
    parameter int STOP_IN = 0,
    parameter bit SIGN_STUCK = 1'b0,
    parameter real PROPORTIONAL_GAIN = 0.1256,
    parameter real TRIM_STEP = 1.0472941,
    parameter real LSB_PS = 4.04
);

    localparam int IDLE = 0;
    localparam int BAND_COUNT = 1;
    localparam int LOCKING = 2;
    localparam int GAIN_COUNT = 3;
    localparam int GAIN_TRIM = 4;
    localparam int CALIBRATE = 5;
    localparam int SCALE = 6;
    localparam int LOCKED = 7;
    localparam int HOLD = 8;
    localparam int REALIGN = 10;

    localparam int STOP_NONE = 0;
    localparam int STOP_BAND = 1;
    localparam int STOP_GAIN = 2;

    logic        fb = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst_n;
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

    int errors = 0;
    int checks = 0;
    int seed = 5;

    pll_logic dut (.*);

    task automatic expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("pll_seq mismatch %s", what);
        end
    endtask

    // loop stand-in
    // bands 5 % apart from 2.6 GHz at VMID, K geometric in TRIM, FB phase-locked to REF in the
    // closed-loop states and free-running at 250 MHz while the reference is away
    real channel = NINT + FRAC / 65536.0;
    bit  ref_running = 1'b1;
    bit  slip = 1'b0;
    bit  forcing_up = 1'b0;
    bit  forcing_down = 1'b0;
    bit  up_seen = 1'b0;
    bit  down_seen = 1'b0;

    function automatic real band_frequency(int band_code);
        return 2.6e9 * (1.05 ** band_code);
    endfunction

    function automatic real gain_at(int trim_code);
        return PROPORTIONAL_GAIN * (TRIM_STEP ** (trim_code - 8));
    endfunction

    // a stopped reference keeps its level
    always begin
        #2 if (ref_running) ref_clk = 1'b1;
        #2 if (ref_running) ref_clk = 1'b0;
    end

    // PFD watchdog stand-in
    // FB rising with the reference away holds DN on, so the latch sets 0.5 ns later while ARM is high,
    // and only a low ARM clears it
    always @(posedge fb)
        if (arm && !ref_running)
            #0.5 if (arm) trip = 1'b1;

    always @(arm)
        if (!arm)
            trip = 1'b0;

    always @(posedge force_up) up_seen = 1'b1;
    always @(posedge force_down) down_seen = 1'b1;

    always @(negedge ref_clk) begin
        forcing_up = up_seen;
        forcing_down = down_seen;
        up_seen = 1'b0;
        down_seen = 1'b0;
    end

    real period;
    real output_frequency;

    always begin
        if (!enable) begin
            @(posedge enable);
        end else if (preset_int) begin
            period = ratio / band_frequency(band) * 1e9;
            #(period / 2) fb = 1'b1;
            #(period / 2) fb = 1'b0;
        end else if (cut) begin
            output_frequency = channel * 250e6 * (1.0 - (forcing_up ? gain_at(trim) / 2 : 0.0)
                                                      + (forcing_down ? gain_at(trim) / 2 : 0.0));
            period = ratio / output_frequency * 1e9;
            #(period / 2) fb = 1'b1;
            #(period / 2) fb = 1'b0;
        end else if (slip) begin
            repeat (4) begin
                #1.6 fb = 1'b1;
                #1.6 fb = 1'b0;
            end
            slip = 1'b0;
        end else if (ref_running) begin
            @(posedge ref_clk);
            #0.05 fb = 1'b1;
            #2 fb = 1'b0;
        end else begin
            #1.95 fb = 1'b1;
            #2 fb = 1'b0;
        end
    end

    // SIGN from the DTC code of two edges ago
    // FB is early (SIGN = 1) when the code exceeds the true gain times (1 - residue). The loop
    // removes the mean error, and a higher BAL moves the lock point so that FB comes later.
    real true_gain;
    int  last_code = 0;
    int  last_residue = 0;
    real error;

    always @(negedge fb) begin
        true_gain = 4000.0 / (dut.modulator.nint + dut.modulator.frac / 65536.0) / LSB_PS;
        error = last_code - true_gain * (1.0 - last_residue / 65536.0) - (dut.lms.gain / 32.0 - true_gain) / 2.0
                + 0.5 - (bal - 8) * 0.6 + ($random(seed) % 100) / 400.0;
        sign = SIGN_STUCK || error > 0.0;
        last_code = code;
        last_residue = dut.modulator.accumulator;
    end

    // state record
    int states[$];
    int state_now;

    always @(dut.state_code) begin
        state_now = dut.state_code;
        states.push_back(state_now);
    end

    int wanted[$];

    task automatic want(int state);
        wanted.push_back(state);
    endtask

    task automatic expect_states(string what);
        string seen = "";
        string expected = "";
        foreach (states[i])
            seen = {seen, $sformatf(" %0d", states[i])};
        foreach (wanted[i])
            expected = {expected, $sformatf(" %0d", wanted[i])};
        checks++;
        if (seen != expected) begin
            errors++;
            $display("pll_seq mismatch %s: states%s, want%s", what, seen, expected);
        end
        states.delete();
        wanted.delete();
    endtask

    task automatic write(int address, int data);
        @(negedge ref_clk);
        reg_address = 4'(address);
        reg_wdata = 16'(data);
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        expect_true($sformatf("write %0d to %0d accepted", data, address), !reg_refused);
    endtask

    task automatic wait_state(int wanted, int limit_ns);
        for (int k = 0; k < limit_ns && dut.state_code != wanted; k++)
            #1;
        expect_true($sformatf("state %0d reached", wanted), dut.state_code == wanted);
    endtask

    realtime lost_at;

    always @(posedge ref_lost)
        lost_at = $realtime;

    // the stop starts with a missing REF edge, and the flag must follow within 8 reference periods
    // of the missing fall; a reference that stops high must not leave a pump switch forced
    task automatic stop_reference(int length_ns, bit high = 1'b0);
        realtime first_missing;
        int      stopped_in;
        lost_at = -1.0;
        if (high) begin
            @(posedge ref_clk);
            #1 ref_running = 1'b0;
            first_missing = $realtime + 1.0;
        end else begin
            @(negedge ref_clk);
            #1 ref_running = 1'b0;
            first_missing = $realtime + 3.0;
        end
        stopped_in = dut.state_code;
        #(length_ns);
        expect_true("loss of reference flagged", ref_lost);
        expect_true($sformatf("loss flagged within 8 reference periods in state %0d (%0.1f ns)", stopped_in,
                              lost_at - first_missing),
                    lost_at > first_missing && lost_at - first_missing <= 32.0);
        expect_true("no pump switch forced while held", !force_up && !force_down);
        ref_running = 1'b1;
    endtask

    // expected results
    int  nearest_band;
    int  expected_trim;
    real best;
    real calibrated;
    int  band_locked;
    int  gain_locked;
    realtime tripped_at;

    initial begin
        nearest_band = 0;
        for (int b = 1; b < 16; b++)
            if ($abs(band_frequency(b) - channel * 250e6) < $abs(band_frequency(nearest_band) - channel * 250e6))
                nearest_band = b;
        expected_trim = 0;
        for (int t = 1; t < 16; t++)
            if ($abs($ln(gain_at(t) / 0.157)) < $abs($ln(gain_at(expected_trim) / 0.157)))
                expected_trim = t;

        // reset with both clocks running
        #0.5 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        #20;
        states.delete();

        // channel and start
        write(2, 0);
        write(1, NINT);
        write(2, FRAC);
        write(3, int'(4000.0 / channel / 3.85 * 32.0 + 0.5));
        write(0, 3);

        // band search, with a reference stop inside one count
        wait_state(BAND_COUNT, 2000);
        if (STOP_IN == STOP_BAND) begin
            #700;
            stop_reference(1000);
        end
        wait_state(LOCKING, 20000);
        #20;
        // one FB count of quantisation can favour the other neighbour
        expect_true($sformatf("band %0d is the nearest %0d within a count", band, nearest_band),
                    $abs(band_frequency(band) - channel * 250e6)
                    <= $abs(band_frequency(nearest_band) - channel * 250e6) + NINT * 250e6 / 128.0);

        // gain count, with a reference stop inside one window
        wait_state(GAIN_COUNT, 5000);
        #20;
        expect_true("integral pump held and PFD cut for the count", hold && cut && !arm);
        if (STOP_IN == STOP_GAIN) begin
            #3000;
            stop_reference(1000, 1'b1);
        end
        wait_state(LOCKING, 40000);
        expect_true($sformatf("trim %0d is the nearest %0d", trim, expected_trim), trim == expected_trim);
        expect_true($sformatf("K %0.4f within 4 %% of 0.157", gain_at(trim)), $abs(gain_at(trim) / 0.157 - 1.0) < 0.04);

        wait_state(LOCKED, 40000);
        #20;
        if (SIGN_STUCK && FRAC != 0)
            expect_true("calibration failed, not done, and output on", cal_failed && !cal_done && out_enable && arm && locked);
        else
            expect_true("calibration done and output on", cal_done && !cal_failed && out_enable && arm && locked);
        calibrated = dut.lms.gain / 32.0;
        true_gain = 4000.0 / channel / LSB_PS;
        $display("pll_seq figures: band %0d, trim %0d, bal %0d, g %0.3f against %0.3f codes", band, trim, bal,
                 calibrated, true_gain);
        if (SIGN_STUCK)
            expect_true("a stuck SIGN is reported as a stalled calibration, with BAL at a rail",
                        (cal_stalled || FRAC == 0) && (bal_saturated || FRAC == 0) && locked);
        else if (FRAC != 0)
            expect_true($sformatf("g %0.3f within 2 %% of %0.3f", calibrated, true_gain),
                        $abs(calibrated / true_gain - 1.0) < 0.02);
        else
            expect_true("g left at G_INIT on an integer channel", dut.lms.gain == dut.lms.gain_init);

        want(BAND_COUNT);
        if (STOP_IN == STOP_BAND) begin
            want(HOLD);
            want(BAND_COUNT);
        end
        want(LOCKING);
        want(GAIN_COUNT);
        if (STOP_IN == STOP_GAIN) begin
            want(HOLD);
            want(GAIN_COUNT);
        end
        want(GAIN_TRIM);
        want(GAIN_COUNT);
        want(GAIN_TRIM);
        want(LOCKING);
        if (FRAC != 0)
            want(CALIBRATE);
        if (FRAC != 0 && (FRAC < 4096 || FRAC > 61440)) begin
            want(SCALE);
            want(LOCKING);
        end
        want(LOCKED);
        expect_states("from start to lock");

        // loss of reference in lock
        band_locked = band;
        gain_locked = dut.lms.gain;
        #500;
        ref_running = 1'b0;
        #40;
        expect_true("loss flagged within 8 reference periods", ref_lost);
        #10;
        expect_true("held with the proportional pump off", hold && !prop_enable && arm);
        expect_true("watchdog tripped by the stop", trip);
        #2000;
        ref_running = 1'b1;
        wait_state(LOCKED, 5000);
        expect_true("band and g frozen over the outage", band == band_locked && dut.lms.gain == gain_locked);
        want(HOLD);
        want(REALIGN);
        want(LOCKING);
        want(LOCKED);
        expect_states("through a loss of reference");

        // lock lost while the reference toggles
        #500;
        slip = 1'b1;
        #100;
        expect_true("ARM high for the relock with the gate open", arm && out_enable);
        wait_state(LOCKED, 5000);
        #20;
        expect_true("ARM high again in lock", arm && locked);
        want(REALIGN);
        want(LOCKING);
        want(LOCKED);
        expect_states("through a loss of lock");

        // watchdog trip while locked, the reference still toggling
        #500;
        @(posedge ref_clk);
        #0.5 trip = 1'b1;
        tripped_at = $realtime;
        for (int k = 0; k < 100 && arm; k++)
            #1;
        expect_true($sformatf("ARM low %0.1f ns after the trip", $realtime - tripped_at),
                    !arm && $realtime - tripped_at < 40.0);
        #1;
        expect_true("trip cleared by the low ARM", !trip && !ref_lost);
        wait_state(LOCKED, 5000);
        #20;
        expect_true("ARM high again in lock after the trip", arm && locked && !trip);
        want(REALIGN);
        want(LOCKING);
        want(LOCKED);
        expect_states("through a watchdog trip");

        if (errors == 0)
            $display("pll_seq passed %0d checks", checks);
        else
            $fatal(1, "pll_seq failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
