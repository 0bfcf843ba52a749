`timescale 1ns/1ps

module pll_seq #(
    parameter int RESET_NINT = 16,
    parameter int RESET_FRAC = 3277,
    parameter int RESET_BAND = 8,
    parameter int RESET_TRIM = 8,
    parameter int RESET_MANUAL = 0,
    parameter logic [5:0] RESET_MANUAL_CONTROLS = 6'b110000,
    parameter int BAND_SETTLE = 25,
    parameter int BAND_WINDOW = 128,
    parameter int GAIN_SETTLE = 8,
    parameter int GAIN_WINDOW = 512,
    // 512 * K = 80.4 counts at K = 0.157, less and more half a TRIM step, in 1/256 count
    parameter int GAIN_TARGET_LOW = 20108,
    parameter int GAIN_TARGET_HIGH = 21059,
    parameter int CALIBRATION_UPDATES = 2048,
    parameter int TRIP_TOGGLES = 2,
    // 1000 toggles of the divided reference are 8 us
    parameter int LOCKING_TOGGLES = 1000
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        manual,
    input  logic [4:0]  nint,
    input  logic [15:0] frac,
    input  logic [2:0]  overrides,
    input  logic [3:0]  band_register,
    input  logic [3:0]  trim_register,
    input  logic [5:0]  manual_controls,
    input  logic        locked,
    input  logic        ref_lost,
    input  logic        trip,
    input  logic        toggle,
    input  logic        window_open,
    input  logic        window_done,
    input  logic        scale_done,
    input  logic        gain_saturated,
    input  logic        bal_saturated,
    input  logic        cal_stalled,
    output logic [3:0]  state_code,
    output logic [4:0]  channel_integer,
    output logic [15:0] channel_fraction,
    output logic [3:0]  band,
    output logic [3:0]  trim,
    output logic [15:0] modulator_frac,
    output logic        window_request,
    output logic [4:0]  settle_cycles,
    output logic [9:0]  window_cycles,
    output logic        drive_up,
    output logic        drive_down,
    output logic        hold,
    output logic        prop_enable,
    output logic        preset_int,
    output logic        preset_prop,
    output logic        cut,
    output logic        arm,
    output logic        sync,
    output logic        out_enable,
    output logic        cal_done,
    output logic        cal_failed,
    output logic        trim_rail,
    output logic        gain_load,
    output logic        gain_update,
    output logic        bal_load,
    output logic        bal_update,
    output logic        scale_start,
    output logic [20:0] scale_numerator,
    output logic [20:0] scale_denominator,
    output logic        lock_restart,
    output logic        lock_mask,
    output logic        calibrating,
    output logic        stall_clear,
    output logic        monitor_closed_loop,
    output logic        monitor_counting,
    output logic [11:0] gain_difference
);

    if (BAND_SETTLE < 1 || BAND_SETTLE > 31 || GAIN_SETTLE < 1 || GAIN_SETTLE > 31)
        $error("pll_seq: settling times outside 1..31 reference cycles");
    if (BAND_WINDOW < 16 || BAND_WINDOW > 1023 || GAIN_WINDOW < 16 || GAIN_WINDOW > 1023)
        $error("pll_seq: count windows outside 16..1023 reference cycles");
    if (GAIN_TARGET_LOW >= GAIN_TARGET_HIGH || GAIN_TARGET_HIGH >= (1 << 18))
        $error("pll_seq: gain target band empty or too wide");
    if (CALIBRATION_UPDATES < 2 || CALIBRATION_UPDATES > 4095)
        $error("pll_seq: CALIBRATION_UPDATES outside 2..4095");
    if (RESET_BAND < 0 || RESET_BAND > 15 || RESET_TRIM < 0 || RESET_TRIM > 15)
        $error("pll_seq: reset band or trim outside 4 bits");
    if (RESET_MANUAL < 0 || RESET_MANUAL > 1)
        $error("pll_seq: RESET_MANUAL must be 0 or 1");
    if (TRIP_TOGGLES < 2 || TRIP_TOGGLES > 7)
        $error("pll_seq: TRIP_TOGGLES outside 2..7");
    if (LOCKING_TOGGLES < 16 || LOCKING_TOGGLES > 1023)
        $error("pll_seq: LOCKING_TOGGLES outside 16..1023");

    // a logic reset in manual mode must not preset a loop that a deck starts in lock, so the
    // controls reset straight to the manual ones
    localparam bit MANUAL_START = RESET_MANUAL != 0;

    typedef enum logic [3:0] {
        IDLE       = 4'd0,
        BAND_COUNT = 4'd1,
        LOCKING    = 4'd2,
        GAIN_COUNT = 4'd3,
        GAIN_TRIM  = 4'd4,
        CALIBRATE  = 4'd5,
        SCALE      = 4'd6,
        LOCKED     = 4'd7,
        HOLD       = 4'd8,
        MANUAL     = 4'd9,
        REALIGN    = 4'd10
    } sequence_state_t;

    localparam int OVERRIDE_BAND = 0;
    localparam int OVERRIDE_TRIM = 1;
    localparam int OVERRIDE_BAL = 2;

    // within 1/16 of an integer channel the gain is calibrated 1/8 away
    localparam logic [15:0] NEAR_LOW = 16'd4096;
    localparam logic [15:0] NEAR_HIGH = 16'd61440;
    localparam logic [15:0] CALIBRATION_OFFSET = 16'd8192;

    // control inputs into FB
    logic [1:0] start_sync;
    logic [1:0] manual_sync;
    logic       running;
    logic       manual_mode;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            start_sync  <= '0;
            manual_sync <= {2{MANUAL_START}};
        end else begin
            start_sync  <= {start_sync[0], start};
            manual_sync <= {manual_sync[0], manual};
        end

    assign running = start_sync[1];
    assign manual_mode = manual_sync[1];

    // channel into FB
    // The register block accepts a channel only while stopped and checks the pair when START or MANUAL
    // rises, so the pair is copied once, when that rise has passed the synchroniser and both halves are
    // steady.
    logic        going_last;
    logic [4:0]  nint_held;
    logic [15:0] frac_held;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            going_last <= MANUAL_START;
            nint_held  <= 5'(RESET_NINT);
            frac_held  <= 16'(RESET_FRAC);
        end else begin
            going_last <= running || manual_mode;
            if ((running || manual_mode) && !going_last) begin
                nint_held <= nint;
                frac_held <= frac;
            end
        end

    assign channel_integer = nint_held;
    assign channel_fraction = frac_held;

    // watchdog trip
    // A stopped reference also trips the watchdog, and its last toggle can still come through the
    // synchroniser after the trip does. A trip is therefore acted on only after TRIP_TOGGLES toggles,
    // and a stop is left to ref_monitor.
    logic [1:0] trip_sync;
    logic       toggle_last;
    logic [2:0] trip_toggles;
    logic       tripped;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            trip_sync    <= '0;
            toggle_last  <= 1'b0;
            trip_toggles <= '0;
        end else begin
            trip_sync   <= {trip_sync[0], trip};
            toggle_last <= toggle;
            if (!trip_sync[1] || !arm)
                trip_toggles <= '0;
            else if (toggle != toggle_last && !tripped)
                trip_toggles <= trip_toggles + 3'd1;
        end

    assign tripped = trip_toggles == 3'(TRIP_TOGGLES);

    sequence_state_t state;
    sequence_state_t resume;
    sequence_state_t held;

    // channel plan
    logic        near_integer;
    logic        at_channel;
    logic [15:0] calibration_frac;

    assign calibration_frac = frac_held < 16'd32768 ? frac_held + CALIBRATION_OFFSET : frac_held - CALIBRATION_OFFSET;
    assign scale_numerator = {nint_held, calibration_frac};
    assign scale_denominator = {nint_held, frac_held};

    // FB count over one window
    logic [10:0] count;
    logic        count_finished;

    assign count_finished = window_request && window_done;

    // band search
    localparam int DISTANCE_BITS = 28;

    logic [3:0]                     band_result;
    logic [3:0]                     band_trial;
    logic [3:0]                     band_selected;
    logic [2:0]                     band_step;
    logic                           low_valid;
    logic                           last_failed;
    logic signed [DISTANCE_BITS-1:0] distance;
    logic signed [DISTANCE_BITS-1:0] distance_low;
    logic signed [DISTANCE_BITS-1:0] distance_high;
    logic                           passed;

    function automatic logic nearer(logic signed [DISTANCE_BITS-1:0] first, logic signed [DISTANCE_BITS-1:0] second);
        logic [DISTANCE_BITS-1:0] first_magnitude;
        logic [DISTANCE_BITS-1:0] second_magnitude;
        first_magnitude = first < 0 ? -first : first;
        second_magnitude = second < 0 ? -second : second;
        return first_magnitude <= second_magnitude;
    endfunction

    // count * Nint - 128 * N, in units of 1/512 count
    assign distance = $signed({1'b0, 27'(count) * 27'(nint_held) * 27'd512})
                      - $signed({7'd0, nint_held, 16'd0}) - $signed({12'd0, frac_held});
    assign passed = distance <= 0;

    // gain count
    logic        gain_pass;
    logic        gain_window;
    logic [10:0] count_up;
    logic [19:0] scaled;
    logic [3:0]  trim_code;
    logic [26:0] scaled_raise;
    logic [26:0] scaled_lower;
    logic [11:0] difference;

    assign difference = 12'(count) - 12'(count_up);

    // one TRIM code is a factor of 2^(1/15), applied as 1 + 97/2048 up and 1 - 92/2048 down
    assign scaled_raise = 27'(scaled) * 27'd97;
    assign scaled_lower = 27'(scaled) * 27'd92;

    // calibration
    logic [11:0] calibration_count;
    logic        scale_requested;
    logic        rail_seen;

    // relock
    logic [1:0]  realign_step;
    logic [9:0]  locking_toggles;
    logic        locking_expired;

    assign locking_expired = locking_toggles == 10'(LOCKING_TOGGLES);

    task automatic begin_locking(input sequence_state_t next);
        state        <= LOCKING;
        resume       <= next;
        lock_restart <= 1'b1;
    endtask

    // With the output gate open every relock runs armed, after the divider has been realigned to REF_D.
    task automatic relock(input sequence_state_t next);
        if (out_enable) begin
            state        <= REALIGN;
            resume       <= next;
            realign_step <= '0;
        end else begin
            begin_locking(next);
        end
    endtask

    task automatic begin_search();
        state             <= BAND_COUNT;
        band_result       <= '0;
        band_trial        <= 4'd8;
        band_step         <= '0;
        low_valid         <= 1'b0;
        last_failed       <= 1'b0;
    endtask

    task automatic after_gain();
        if (frac_held == 16'd0)
            begin_locking(LOCKED);
        else
            begin_locking(CALIBRATE);
    endtask

    task automatic finish_search(input logic [3:0] selected);
        band_selected <= selected;
        if (!overrides[OVERRIDE_TRIM])
            begin_locking(GAIN_COUNT);
        else
            after_gain();
    endtask

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state             <= MANUAL_START ? MANUAL : IDLE;
            resume            <= IDLE;
            held              <= IDLE;
            near_integer      <= 1'b0;
            at_channel        <= 1'b0;
            count             <= '0;
            window_request    <= 1'b0;
            band_result       <= '0;
            band_trial        <= 4'(RESET_BAND);
            band_selected     <= 4'(RESET_BAND);
            band_step         <= '0;
            low_valid         <= 1'b0;
            last_failed       <= 1'b0;
            distance_low      <= '0;
            distance_high     <= '0;
            gain_pass         <= 1'b0;
            gain_window       <= 1'b0;
            count_up          <= '0;
            scaled            <= '0;
            trim_code         <= 4'(RESET_TRIM);
            gain_difference   <= '0;
            calibration_count <= '0;
            scale_requested   <= 1'b0;
            scale_start       <= 1'b0;
            lock_restart      <= 1'b0;
            out_enable        <= MANUAL_START && RESET_MANUAL_CONTROLS[5];
            cal_done          <= 1'b0;
            cal_failed        <= 1'b0;
            trim_rail         <= 1'b0;
            rail_seen         <= 1'b0;
            arm               <= MANUAL_START && RESET_MANUAL_CONTROLS[0];
            sync              <= 1'b0;
            realign_step      <= '0;
            locking_toggles   <= '0;
        end else begin
            lock_restart <= 1'b0;
            scale_start  <= 1'b0;
            sync         <= 1'b0;

            // relock time-out, over every round of one relock
            if (state != LOCKING && state != REALIGN)
                locking_toggles <= '0;
            else if (toggle != toggle_last && !locking_expired)
                locking_toggles <= locking_toggles + 10'd1;

            // window handshake
            if (!window_request) begin
                count <= '0;
            end else if (window_open && count != 11'h7ff) begin
                count <= count + 11'd1;
            end

            if (manual_mode && state != MANUAL) begin
                state          <= MANUAL;
                window_request <= 1'b0;
            end else if (!running && state != IDLE && state != MANUAL) begin
                state          <= IDLE;
                window_request <= 1'b0;
            end else if (ref_lost && (state == BAND_COUNT || state == LOCKING || state == GAIN_COUNT || state == GAIN_TRIM
                                    || state == CALIBRATE || state == LOCKED || state == REALIGN)) begin
                // a count in flight is dropped and repeated after the return
                held           <= state;
                state          <= HOLD;
                window_request <= 1'b0;
                gain_window    <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        out_enable      <= 1'b0;
                        cal_done        <= 1'b0;
                        arm             <= 1'b0;
                        at_channel      <= 1'b0;
                        cal_failed      <= 1'b0;
                        trim_rail       <= 1'b0;
                        rail_seen       <= 1'b0;
                        trim_code       <= trim_register;
                        near_integer    <= frac_held != 16'd0 && (frac_held < NEAR_LOW || frac_held > NEAR_HIGH);
                        calibration_count <= '0;
                        scale_requested <= 1'b0;
                        gain_pass       <= 1'b0;
                        gain_window     <= 1'b0;
                        if (manual_mode) begin
                            state <= MANUAL;
                        end else if (running && going_last && !window_done) begin
                            // going_last waits one cycle for the channel copy
                            if (overrides[OVERRIDE_BAND])
                                finish_search(band_register);
                            else
                                begin_search();
                        end
                    end

                    BAND_COUNT: begin
                        if (!window_request && !window_done) begin
                            window_request <= 1'b1;
                        end else if (count_finished) begin
                            window_request <= 1'b0;
                            band_step      <= band_step + 3'd1;
                            if (band_step == 3'd4) begin
                                if (last_failed)
                                    finish_search(nearer(distance, distance_high) ? band_trial : band_trial + 4'd1);
                                else
                                    finish_search(nearer(distance_low, distance) ? band_result : band_trial);
                            end else begin
                                if (passed) begin
                                    band_result  <= band_trial;
                                    distance_low <= distance;
                                    low_valid    <= 1'b1;
                                    last_failed  <= 1'b0;
                                end else begin
                                    distance_high <= distance;
                                    last_failed   <= 1'b1;
                                end
                                if (band_step < 3'd3)
                                    band_trial <= (passed ? band_trial : band_result) | (4'd4 >> band_step);
                                else if (passed && band_trial == 4'd15)
                                    finish_search(4'd15);
                                else if (passed)
                                    band_trial <= band_trial + 4'd1;
                                else if (!low_valid)
                                    band_trial <= band_result;
                                else
                                    finish_search(nearer(distance_low, distance) ? band_result : band_trial);
                            end
                        end
                    end

                    LOCKING: begin
                        if (!out_enable)
                            arm <= 1'b0;
                        if (locking_expired) begin
                            // a relock that does not lock searches the bands again with the gate closed
                            out_enable        <= 1'b0;
                            cal_done          <= 1'b0;
                            arm               <= 1'b0;
                            at_channel        <= 1'b0;
                            calibration_count <= '0;
                            scale_requested   <= 1'b0;
                            gain_pass         <= 1'b0;
                            gain_window       <= 1'b0;
                            if (overrides[OVERRIDE_BAND])
                                finish_search(band_register);
                            else
                                begin_search();
                        end else if (out_enable && tripped) begin
                            state        <= REALIGN;
                            realign_step <= '0;
                        end else if (locked && !lock_restart) begin
                            state <= resume;
                        end
                    end

                    // HOLD rises and PEN falls on the first step, and they return one cycle after the last.
                    // ARM is low for the second step only, which clears the watchdog's latch. SYNC holds the
                    // divider until REF_D restarts it, so the last step is clocked by the realigned FB edge.
                    REALIGN: begin
                        realign_step <= realign_step + 2'd1;
                        case (realign_step)
                            2'd0: ;
                            2'd1: begin
                                arm  <= 1'b0;
                                sync <= 1'b1;
                            end
                            default: begin
                                arm <= 1'b1;
                                begin_locking(resume);
                            end
                        endcase
                    end

                    GAIN_COUNT: begin
                        if (!window_request && !window_done) begin
                            window_request <= 1'b1;
                        end else if (count_finished) begin
                            window_request <= 1'b0;
                            if (!gain_window) begin
                                count_up    <= count;
                                gain_window <= 1'b1;
                            end else begin
                                gain_window     <= 1'b0;
                                gain_difference <= difference;
                                scaled          <= difference[11] ? '0 : {2'd0, difference[9:0], 8'd0};
                                if (difference[11] == 1'b0 && difference[10])
                                    scaled <= 20'hfffff;
                                state <= GAIN_TRIM;
                            end
                        end
                    end

                    GAIN_TRIM: begin
                        if ((scaled < 20'(GAIN_TARGET_LOW) && trim_code == 4'd15)
                            || (scaled > 20'(GAIN_TARGET_HIGH) && trim_code == 4'd0))
                            trim_rail <= 1'b1;
                        if (scaled < 20'(GAIN_TARGET_LOW) && trim_code != 4'd15) begin
                            trim_code <= trim_code + 4'd1;
                            scaled    <= scaled + 20'(scaled_raise >> 11);
                            if (gain_pass) begin
                                gain_pass <= 1'b0;
                                after_gain();
                            end
                        end else if (scaled > 20'(GAIN_TARGET_HIGH) && trim_code != 4'd0) begin
                            trim_code <= trim_code - 4'd1;
                            scaled    <= scaled - 20'(scaled_lower >> 11);
                            if (gain_pass) begin
                                gain_pass <= 1'b0;
                                after_gain();
                            end
                        end else if (!gain_pass) begin
                            gain_pass <= 1'b1;
                            state     <= GAIN_COUNT;
                        end else begin
                            gain_pass <= 1'b0;
                            after_gain();
                        end
                    end

                    CALIBRATE: begin
                        arm <= 1'b1;
                        if (locked && (gain_saturated || bal_saturated))
                            rail_seen <= 1'b1;
                        if (!locked || tripped) begin
                            relock(CALIBRATE);
                        end else if (calibration_count == 12'(CALIBRATION_UPDATES - 1)) begin
                            // a rail met on the way or a SIGN that stopped fails the calibration for good
                            if (rail_seen || gain_saturated || bal_saturated || cal_stalled)
                                cal_failed <= 1'b1;
                            if (near_integer && !at_channel)
                                state <= SCALE;
                            else
                                state <= LOCKED;
                        end else begin
                            calibration_count <= calibration_count + 12'd1;
                        end
                    end

                    SCALE: begin
                        if (!scale_requested) begin
                            scale_requested <= 1'b1;
                            scale_start     <= 1'b1;
                        end else if (scale_done) begin
                            at_channel <= 1'b1;
                            begin_locking(LOCKED);
                        end
                    end

                    LOCKED: begin
                        arm        <= 1'b1;
                        out_enable <= 1'b1;
                        cal_done   <= !cal_failed && !trim_rail;
                        if (!locked || tripped)
                            relock(LOCKED);
                    end

                    HOLD: begin
                        if (!ref_lost) begin
                            if (held == BAND_COUNT)
                                state <= BAND_COUNT;
                            else if (held == GAIN_COUNT || held == GAIN_TRIM)
                                state <= GAIN_COUNT;
                            else if (held == LOCKING || held == REALIGN)
                                relock(resume);
                            else
                                relock(held);
                        end
                    end

                    MANUAL: begin
                        arm        <= manual_controls[0];
                        out_enable <= manual_controls[5];
                        cal_done   <= 1'b0;
                        trim_code  <= trim_register;
                        if (!manual_mode)
                            state <= IDLE;
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end
    end

    assign state_code = state;
    assign trim = trim_code;

    // analog controls
    // every control leaves from a flop so that no decoding glitch reaches a switch
    logic search_outputs;
    logic gain_outputs;
    logic open_outputs;

    assign search_outputs = state == IDLE || state == BAND_COUNT || (state == HOLD && held == BAND_COUNT);
    assign gain_outputs = state == GAIN_COUNT || state == GAIN_TRIM || (state == HOLD && (held == GAIN_COUNT || held == GAIN_TRIM));
    assign open_outputs = (state == HOLD && !search_outputs && !gain_outputs) || state == REALIGN;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            band        <= 4'(RESET_BAND);
            hold        <= MANUAL_START ? RESET_MANUAL_CONTROLS[1] : 1'b1;
            prop_enable <= MANUAL_START ? RESET_MANUAL_CONTROLS[4] : 1'b0;
            preset_int  <= MANUAL_START ? RESET_MANUAL_CONTROLS[2] : 1'b1;
            preset_prop <= MANUAL_START ? RESET_MANUAL_CONTROLS[3] : 1'b1;
            cut         <= 1'b0;
            drive_up    <= 1'b0;
            drive_down  <= 1'b0;
        end else if (state == MANUAL) begin
            band        <= band_register;
            hold        <= manual_controls[1];
            prop_enable <= manual_controls[4];
            preset_int  <= manual_controls[2];
            preset_prop <= manual_controls[3];
            cut         <= 1'b0;
            drive_up    <= 1'b0;
            drive_down  <= 1'b0;
        end else begin
            band        <= search_outputs ? band_trial : band_selected;
            hold        <= search_outputs || gain_outputs || open_outputs;
            prop_enable <= !search_outputs && !open_outputs;
            preset_int  <= search_outputs;
            preset_prop <= search_outputs;
            cut         <= gain_outputs;
            drive_up    <= state == GAIN_COUNT && !gain_window;
            drive_down  <= state == GAIN_COUNT && gain_window;
        end
    end

    assign settle_cycles = state == BAND_COUNT ? 5'(BAND_SETTLE) : 5'(GAIN_SETTLE);
    assign window_cycles = state == BAND_COUNT ? 10'(BAND_WINDOW) : 10'(GAIN_WINDOW);
    assign modulator_frac = state == MANUAL ? frac_held
                            : search_outputs ? 16'd0
                            : near_integer && !at_channel ? calibration_frac : frac_held;

    // loop controls
    assign gain_load = state == IDLE || state == MANUAL;
    assign gain_update = state == CALIBRATE && locked;
    assign bal_load = state == IDLE || state == MANUAL || overrides[OVERRIDE_BAL];
    assign bal_update = gain_update;
    assign lock_mask = gain_outputs || state == HOLD || state == REALIGN;
    assign calibrating = state == CALIBRATE;
    assign stall_clear = state == IDLE || state == BAND_COUNT;
    assign monitor_counting = (search_outputs && state != IDLE) || gain_outputs;
    assign monitor_closed_loop = state == LOCKING || state == CALIBRATE || state == SCALE || state == LOCKED
                                 || open_outputs;

`ifndef SYNTHESIS
    always @(posedge clock)
        if (reset_n) begin
            assert (!(drive_up && drive_down))
            else $error("pll_seq: both pump switches forced");
            assert (!(drive_up || drive_down) || cut)
            else $error("pll_seq: pump forced while the PFD drives it");
            assert (!(arm && cut))
            else $error("pll_seq: ARM high during the gain count");
            // manual mode sets the controls itself, and IDLE closes the gate on its first edge
            assert (state == MANUAL || state == IDLE || !(out_enable && !arm && !(hold && !prop_enable)))
            else $error("pll_seq: the loop runs unarmed with the output gate open");
        end
`endif

endmodule
