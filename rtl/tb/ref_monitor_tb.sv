`timescale 1ns/1ps

module ref_monitor_tb;

    logic ref_clk = 1'b0;
    logic ref_reset_n;
    logic clock = 1'b0;
    logic reset_n;
    logic closed_loop = 1'b0;
    logic counting = 1'b0;
    logic armed = 1'b1;
    logic [3:0] band = 4'd8;
    logic toggle;
    logic ref_lost;

    int errors = 0;
    int checks = 0;

    ref_monitor dut (.*);

    task automatic expect_true(string what, bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("ref_monitor mismatch %s", what);
        end
    endtask

    // clocks
    bit  ref_running = 1'b1;
    real fb_period = 4.0;

    always begin
        #2 if (ref_running) ref_clk = 1'b1;
        #2 ref_clk = 1'b0;
    end

    initial begin
        #0.1;
        forever begin
            #(fb_period / 2) clock = 1'b1;
            #(fb_period / 2) clock = 1'b0;
        end
    end

    // flag timing
    realtime last_fall;
    realtime lost_at;
    realtime returned_at;
    int false_losses = 0;

    always @(negedge ref_clk)
        last_fall = $realtime;

    always @(posedge ref_lost)
        lost_at = $realtime;

    always @(negedge ref_lost)
        returned_at = $realtime;

    task automatic run_clean(string what, int nanoseconds);
        lost_at = -1.0;
        #(nanoseconds);
        expect_true($sformatf("no loss %s", what), lost_at < 0.0 && !ref_lost);
    endtask

    // FB takes stopped_period while the reference is away, as a pump left on would slow it
    task automatic stop_and_return(string what, int outage, real stopped_period = 4.0, real periods = 8.0);
        realtime first_missing;
        realtime restart;
        real     running_period;
        lost_at = -1.0;
        running_period = fb_period;
        @(negedge ref_clk);
        #1 ref_running = 1'b0;
        fb_period = stopped_period;
        first_missing = last_fall + 4.0;
        #(outage);
        expect_true($sformatf("loss flagged %s", what), ref_lost);
        expect_true($sformatf("loss within %0.1f reference periods %s (%0.1f ns)", periods, what,
                              lost_at - first_missing),
                    lost_at > 0.0 && lost_at - first_missing <= periods * 4.0 && lost_at - first_missing > 4.0);
        fb_period = running_period;
        @(posedge clock);
        #0.7 ref_running = 1'b1;
        restart = $realtime;
        returned_at = -1.0;
        #(24 * 4);
        expect_true($sformatf("still flagged 24 cycles after the return %s", what), ref_lost);
        #(24 * 4);
        expect_true($sformatf("return flagged %s", what), !ref_lost);
        expect_true($sformatf("return after 16 toggles %s (%0.1f ns)", what, returned_at - restart),
                    returned_at - restart >= 30.0 * 4 && returned_at - restart <= 36.0 * 4);
    endtask

    // a stop while counting, at a phase that moves from stop to stop
    real count_periods[] = '{1.15, 1.5, 2.0, 2.67, 3.0, 3.7, 4.0, 4.4, 5.0, 5.5, 6.0};
    real band_periods[] = '{6.15, 5.3, 4.6, 4.0, 3.7};
    real worst_count_periods = 0.0;

    task automatic stop_in_count(string what, int changed_band = -1, real changed_period = 0.0);
        realtime first_missing;
        lost_at = -1.0;
        @(negedge ref_clk);
        #($urandom_range(3900, 100) / 1000.0);
        if (changed_band >= 0) begin
            band = 4'(changed_band);
            fb_period = changed_period;
            #($urandom_range(24000, 0) / 1000.0);
        end
        @(negedge ref_clk);
        #1 ref_running = 1'b0;
        first_missing = last_fall + 4.0;
        #200;
        expect_true($sformatf("loss within 8 reference periods %s (%0.1f ns)", what, lost_at - first_missing),
                    lost_at > 0.0 && lost_at - first_missing <= 32.0 && lost_at - first_missing > 4.0);
        if ((lost_at - first_missing) / 4.0 > worst_count_periods)
            worst_count_periods = (lost_at - first_missing) / 4.0;
        ref_running = 1'b1;
        #800;
        expect_true($sformatf("return flagged %s", what), !ref_lost);
    endtask

    initial begin
        #0.5 ref_reset_n = 1'b0;
        reset_n = 1'b0;
        #20;
        expect_true("toggle known in reset", toggle === 1'b0 && ref_lost === 1'b0);
        ref_reset_n = 1'b1;
        reset_n = 1'b1;

        // closed loop in lock
        closed_loop = 1'b1;
        run_clean("in lock", 2000);
        stop_and_return("in lock", 80);

        // frequency 26 % high and 20 % low during relock
        fb_period = 4.0 / 1.26;
        run_clean("with FB 26 % high", 2000);
        fb_period = 5.0;
        run_clean("with FB 20 % low", 2000);
        fb_period = 4.0;

        // reference stopped for 10 us
        stop_and_return("over 10 us", 10000);

        // ARM low, FB 45 % high passes, and a stop that slows FB by 25 % is flagged within 6 periods
        armed = 1'b0;
        fb_period = 4.0 / 1.26;
        run_clean("unarmed with FB 26 % high", 2000);
        fb_period = 4.0 / 1.45;
        run_clean("unarmed with FB 45 % high", 2000);
        fb_period = 5.0;
        run_clean("unarmed with FB 20 % low", 2000);
        fb_period = 4.0;
        run_clean("unarmed in lock", 2000);
        repeat (4)
            stop_and_return("unarmed with FB 25 % slow", 80, 5.0, 6.0);
        stop_and_return("armed over the same stop", 80, 5.0, 9.0);
        armed = 1'b1;
        stop_and_return("armed in lock", 80);

        // counting, with FB from 3.5 to 0.67 times the reference
        closed_loop = 1'b0;
        fb_period = count_periods[0];
        #100;
        counting = 1'b1;
        foreach (count_periods[i]) begin
            fb_period = count_periods[i];
            run_clean($sformatf("counting with FB at %0.2f ns", fb_period), 1000);
            repeat (6)
                stop_in_count($sformatf("counting with FB at %0.2f ns", fb_period));
        end

        // band changes between two toggles, FB up or down by a third
        foreach (count_periods[i]) begin
            fb_period = count_periods[i];
            #200;
            lost_at = -1.0;
            for (int k = 0; k < 30; k++) begin
                #(101 + 13 * k);
                fb_period = k % 2 ? count_periods[i] : count_periods[i] * 0.75;
            end
            expect_true($sformatf("no loss over band changes of a third from %0.2f ns", count_periods[i]),
                        lost_at < 0.0 && !ref_lost);
        end

        // bands raised and lowered by the search, with FB following at once
        // band 8 runs FB at 0.65 to 1.08 times the reference, four bands up is 1.52 times faster, and
        // one band up near the channel 1.1 times
        foreach (band_periods[i]) begin
            fb_period = band_periods[i];
            band = 4'd8;
            #500;
            lost_at = -1.0;
            for (int k = 0; k < 20; k++) begin
                @(negedge ref_clk);
                #($urandom_range(3900, 100) / 1000.0);
                band = 4'd12;
                fb_period = band_periods[i] / 1.52;
                #(150 + 7 * k);
                band = 4'd8;
                fb_period = band_periods[i];
                #(150 + 5 * k);
            end
            expect_true($sformatf("no loss over raises of four bands from FB at %0.2f ns", band_periods[i]),
                        lost_at < 0.0 && !ref_lost);
            repeat (6) begin
                band = 4'd8;
                fb_period = band_periods[i];
                #300;
                stop_in_count($sformatf("just after four bands up from FB at %0.2f ns", band_periods[i]), 12,
                              band_periods[i] / 1.52);
            end
        end
        repeat (6) begin
            band = 4'd11;
            fb_period = 4.4;
            #300;
            stop_in_count("just after one band up near the channel", 12, 4.0);
        end
        repeat (6) begin
            band = 4'd12;
            fb_period = 4.0;
            #300;
            stop_in_count("just after four bands down", 8, 4.0 * 1.35);
        end
        band = 4'd8;
        fb_period = 4.0;
        #1000;

        // no monitoring outside the watched states
        counting = 1'b0;
        lost_at = -1.0;
        ref_running = 1'b0;
        #400;
        expect_true("no flag outside the watched states", !ref_lost && lost_at < 0.0);
        ref_running = 1'b1;
        #100;

        $display("ref_monitor counting stops flagged within %0.2f reference periods", worst_count_periods);
        if (errors == 0)
            $display("ref_monitor passed %0d checks", checks);
        else
            $fatal(1, "ref_monitor failed %0d of %0d checks", errors, checks);
        $finish;
    end

endmodule
