`timescale 1ns/1fs

module divider_model (
    input  logic [4:0] ratio,
    input  logic       sync,
    input  logic       ref_d,
    input  int         ticks,
    output real        phase_target,
    output logic       fb,
    output int         assertions
);

    localparam real MIN_PULSE_S = 50e-12;

    real delay_s;
    bit  loaded = 0;
    real rise_phase = 0.0;
    int  modulus = 16;
    bit  rise_next = 0;
    real rise_s = -1.0;
    real fall_s = -1.0;
    bit  holding = 0;
    bit  restart = 0;
    int  held_edges = 0;
    int  held_cycles = 0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic load();
        if (loaded)
            return;
        delay_s = model_params::get("divider.delay_s");
        loaded = 1;
    endtask

    initial begin
        load();
        fb = 1'b0;
        assertions = 0;
        phase_target = modulus / 2;
    end

    // P and SYNC are read at mid-cycle, after the logic has updated them on the rising edge
    // While held, the divider counts ring cycles one at a time without an edge. The first REF_D edge of the
    // hold clears a PFD state left by an unpaired FB edge, and the first ring edge after the second
    // restarts the divider with FB's rising edge, so that the PFD pairs that edge with REF_D. Two REF_D edges
    // come within two division cycles of the hold, so a hold that lasts two cycles and two ring cycles more
    // ends by itself, which keeps FB and the logic running when the reference stops during the hold.
    always @(ticks) begin
        real here;
        here = phase_target;
        if (holding) begin
            held_cycles++;
            if (restart || held_cycles >= 2 * modulus + 2) begin
                holding = 0;
                restart = 0;
                rise_phase = here;
                fb <= #(delay_s * 1e9) 1'b1;
                phase_target = rise_phase + modulus / 2;
            end else begin
                phase_target = here + 1;
            end
        end else if (rise_next) begin
            rise_phase = here;
            fb <= #(delay_s * 1e9) 1'b1;
            phase_target = rise_phase + modulus / 2;
            rise_next = 0;
        end else begin
            fb <= #(delay_s * 1e9) 1'b0;
            if ($isunknown(ratio) || ratio < 5'd11 || ratio > 5'd20) begin
                $display("assertion divider ratio %0d out of range 11..20 at %.6e", ratio, now_s());
                assertions++;
                modulus = $isunknown(ratio) ? 16 : (ratio < 5'd11 ? 11 : (ratio > 5'd20 ? 20 : int'(ratio)));
            end else begin
                modulus = ratio;
            end
            if (sync === 1'b1) begin
                holding = 1;
                restart = 0;
                held_edges = 0;
                held_cycles = 0;
                phase_target = here + 1;
            end else begin
                phase_target = rise_phase + modulus;
                rise_next = 1;
            end
        end
    end

    always @(posedge ref_d)
        if (holding) begin
            held_edges++;
            if (held_edges == 2)
                restart = 1;
        end

    // runt check
    always @(posedge fb) begin
        if (fall_s >= 0.0 && now_s() - fall_s < MIN_PULSE_S) begin
            $display("assertion FB low pulse %.4e s under %.1e s at %.6e", now_s() - fall_s, MIN_PULSE_S, now_s());
            assertions++;
        end
        rise_s = now_s();
    end

    always @(negedge fb) begin
        if (rise_s >= 0.0 && now_s() - rise_s < MIN_PULSE_S) begin
            $display("assertion FB high pulse %.4e s under %.1e s at %.6e", now_s() - rise_s, MIN_PULSE_S, now_s());
            assertions++;
        end
        fall_s = now_s();
    end

endmodule
