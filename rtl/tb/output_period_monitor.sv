`timescale 1ns/1fs

// A second top level beside pll_model. The trace has no row while the reference is away and shows only
// the mean of each reference period, so the output's single periods are taken here from the ring's phase.
// From the first disturbance of the case (a reference stop, a supply step or a phase step) until the loop
// has stayed locked for a while after the last one, each reference period prints its shortest and longest
// output period, and whether the output gate was open in it.
module output_period_monitor;

    localparam real STEP_S = 20e-12;
    localparam real SETTLED_S = 1e-6;

    function automatic real earlier(real first_s, real second_s);
        if (first_s < 0.0)
            return second_s;
        if (second_s < 0.0)
            return first_s;
        return first_s < second_s ? first_s : second_s;
    endfunction

    function automatic real later(real first_s, real second_s);
        return first_s > second_s ? first_s : second_s;
    endfunction

    initial begin : periods
        real start_s;
        real last_s;
        real locked_since_s;
        real slot_s;
        real slot_end_s;
        real time_s;
        real phase;
        real phase_before;
        real crossing_s;
        real crossing_before_s;
        real period_s;
        real shortest_s;
        real longest_s;
        bit  gate_open;

        // the case is read at time zero
        #1;
        start_s = -1.0;
        last_s = -1.0;
        if (pll_model.stop_length_s > 0.0) begin
            start_s = earlier(start_s, pll_model.stop_start_s);
            last_s = later(last_s, pll_model.stop_start_s + pll_model.stop_length_s);
        end
        if (pll_model.second_stop_length_s > 0.0) begin
            start_s = earlier(start_s, pll_model.second_stop_start_s);
            last_s = later(last_s, pll_model.second_stop_start_s + pll_model.second_stop_length_s);
        end
        if (pll_model.supply_time_s >= 0.0) begin
            start_s = earlier(start_s, pll_model.supply_time_s);
            last_s = later(last_s, pll_model.supply_time_s);
        end
        if (pll_model.phase_step_s != 0.0) begin
            start_s = earlier(start_s, pll_model.phase_step_time_s);
            last_s = later(last_s, pll_model.phase_step_time_s);
        end
        if (start_s < 0.0)
            disable periods;
        slot_s = 1.0 / pll_model.reference_hz;
        if (start_s * 1e9 > $realtime)
            #(start_s * 1e9 - $realtime);

        time_s = start_s;
        phase_before = pll_model.ring.phase_at(time_s);
        crossing_before_s = -1.0;
        slot_end_s = start_s + slot_s;
        shortest_s = 1.0;
        longest_s = 0.0;
        gate_open = 0;
        locked_since_s = -1.0;
        while (time_s < last_s || locked_since_s < 0.0 || time_s - locked_since_s < SETTLED_S) begin
            #(STEP_S * 1e9);
            time_s = time_s + STEP_S;
            phase = pll_model.ring.phase_at(time_s);
            if ($floor(phase) > $floor(phase_before)) begin
                crossing_s = time_s - STEP_S + STEP_S * ($floor(phase) - phase_before) / (phase - phase_before);
                if (crossing_before_s >= 0.0) begin
                    period_s = crossing_s - crossing_before_s;
                    if (period_s < shortest_s)
                        shortest_s = period_s;
                    if (period_s > longest_s)
                        longest_s = period_s;
                end
                crossing_before_s = crossing_s;
            end
            phase_before = phase;
            if (pll_model.out_enable === 1'b1)
                gate_open = 1;
            if (pll_model.locked !== 1'b1 || time_s < last_s)
                locked_since_s = -1.0;
            else if (locked_since_s < 0.0)
                locked_since_s = time_s;
            if (time_s >= slot_end_s - 0.5 * STEP_S) begin
                if (longest_s > 0.0) begin
                    $display("output_periods %.9e %.6e %.6e", slot_end_s - slot_s, shortest_s, longest_s);
                    $display("output_gate %.9e %0d", slot_end_s - slot_s, gate_open);
                end
                shortest_s = 1.0;
                longest_s = 0.0;
                gate_open = 0;
                slot_end_s = slot_end_s + slot_s;
            end
        end
    end

endmodule
