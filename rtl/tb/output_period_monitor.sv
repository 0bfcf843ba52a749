`timescale 1ns/1fs

// A second top level beside pll_model. The trace has no row while the reference is away, so the output's
// single periods over a reference stop are taken here from the ring's phase, and printed as the shortest
// and longest period ending in each reference period of the gap.
module output_period_monitor;

    localparam real STEP_S = 20e-12;

    initial begin : periods
        real start_s;
        real end_s;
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

        // the case is read at time zero
        #1;
        if (pll_model.stop_length_s <= 0.0)
            disable periods;
        start_s = pll_model.stop_start_s;
        end_s = start_s + pll_model.stop_length_s;
        slot_s = 1.0 / pll_model.reference_hz;
        if (start_s * 1e9 > $realtime)
            #(start_s * 1e9 - $realtime);

        time_s = start_s;
        phase_before = pll_model.ring.phase_at(time_s);
        crossing_before_s = -1.0;
        slot_end_s = start_s + slot_s;
        shortest_s = 1.0;
        longest_s = 0.0;
        while (time_s < end_s) begin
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
            if (time_s >= slot_end_s - 0.5 * STEP_S) begin
                if (longest_s > 0.0)
                    $display("output_periods %.9e %.6e %.6e", slot_end_s - slot_s, shortest_s, longest_s);
                shortest_s = 1.0;
                longest_s = 0.0;
                slot_end_s = slot_end_s + slot_s;
            end
        end
    end

endmodule
