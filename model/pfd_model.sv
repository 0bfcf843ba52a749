`timescale 1ns/1fs

module pfd_model (
    input  logic ref_d,
    input  logic fb,
    input  logic arm,
    output logic up,
    output logic dn,
    output logic up_prop,
    output logic dn_prop,
    output logic trip,
    output logic sign,
    output int   assertions
);

    real reset_delay_s;
    real sampler_offset_s;
    real watchdog_s;
    real prop_limit_s;
    bit  loaded = 0;

    logic up_state = 1'b0;
    logic dn_state = 1'b0;
    logic tripped = 1'b0;
    int   reset_id = 0;
    int   reset_due = 0;
    int   watch_id = 0;
    int   watch_due = 0;
    real  up_since = -1.0;
    real  dn_since = -1.0;
    logic up_expired = 1'b0;
    logic dn_expired = 1'b0;
    int   up_limit_id = 0;
    int   up_limit_due = 0;
    int   dn_limit_id = 0;
    int   dn_limit_due = 0;

    real  fb_rise_s = -1.0;
    real  fb_fall_s = -1.0;
    int   sample_id = 0;
    int   sample_due = 0;
    real  sample_at_s;
    logic sampled = 1'b0;

    real  up_rise_s = -1.0;
    real  dn_rise_s = -1.0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic load();
        if (loaded)
            return;
        reset_delay_s    = model_params::get("pfd.reset_delay_s");
        sampler_offset_s = model_params::get("pfd.sampler_offset_s");
        watchdog_s       = model_params::get("pfd.watchdog_s");
        prop_limit_s     = model_params::get("pfd.prop_limit_s");
        loaded = 1;
    endtask

    initial begin
        load();
        sign = 1'b0;
        assertions = 0;
    end

    assign up = up_state & ~tripped;
    assign dn = dn_state & ~tripped;
    assign up_prop = up & ~(arm & up_expired);
    assign dn_prop = dn & ~(arm & dn_expired);
    assign trip = tripped;

    // tri-state detector with reset delay
    always @(posedge ref_d) begin
        up_state = 1'b1;
        if (dn_state) begin
            reset_id++;
            reset_due <= #(reset_delay_s * 1e9) reset_id;
        end
    end

    always @(posedge fb) begin
        dn_state = 1'b1;
        if (up_state) begin
            reset_id++;
            reset_due <= #(reset_delay_s * 1e9) reset_id;
        end
    end

    always @(reset_due)
        if (reset_due == reset_id) begin
            up_state = 1'b0;
            dn_state = 1'b0;
        end

    // watchdog
    always @(up_state or dn_state or arm) begin
        real deadline;
        up_since = (arm && up_state) ? (up_since < 0.0 ? now_s() : up_since) : -1.0;
        dn_since = (arm && dn_state) ? (dn_since < 0.0 ? now_s() : dn_since) : -1.0;
        if (!arm)
            tripped = 1'b0;
        watch_id++;
        if (!tripped && (up_since >= 0.0 || dn_since >= 0.0)) begin
            deadline = up_since < 0.0 ? dn_since : (dn_since < 0.0 ? up_since
                       : (up_since < dn_since ? up_since : dn_since));
            deadline += watchdog_s;
            watch_due <= #((deadline - now_s()) * 1e9) watch_id;
        end
    end

    always @(watch_due)
        if (watch_due == watch_id && arm)
            tripped = 1'b1;

    // proportional pulse limit
    // Each timer runs from the start of its own pulse whatever ARM is, and ARM only gates its end, as the
    // circuit's RC timers do. A limit is not latched, so every pulse starts afresh.
    always @(posedge up_state) begin
        up_limit_id++;
        up_limit_due <= #(prop_limit_s * 1e9) up_limit_id;
    end

    always @(negedge up_state) begin
        up_limit_id++;
        up_expired = 1'b0;
    end

    always @(up_limit_due)
        if (up_limit_due == up_limit_id)
            up_expired = 1'b1;

    always @(posedge dn_state) begin
        dn_limit_id++;
        dn_limit_due <= #(prop_limit_s * 1e9) dn_limit_id;
    end

    always @(negedge dn_state) begin
        dn_limit_id++;
        dn_expired = 1'b0;
    end

    always @(dn_limit_due)
        if (dn_limit_due == dn_limit_id)
            dn_expired = 1'b1;

    // sign sampler, retimed on the falling edge of REF_D
    // FB is read at REF_D plus sampler_offset_s, so SIGN is 1 when the FB edge comes before that instant
    always @(posedge fb)
        fb_rise_s = now_s();

    always @(negedge fb)
        fb_fall_s = now_s();

    function automatic logic fb_level_at(real time_s);
        if (fb === 1'b1)
            return fb_rise_s <= time_s;
        return fb_rise_s >= 0.0 && fb_rise_s <= time_s && fb_fall_s > time_s;
    endfunction

    always @(posedge ref_d) begin
        sample_at_s = now_s() + sampler_offset_s;
        sample_id++;
        sample_due <= #((sampler_offset_s > 0.0 ? sampler_offset_s : 0.0) * 1e9) sample_id;
    end

    always @(sample_due)
        if (sample_due == sample_id)
            sampled = fb_level_at(sample_at_s);

    always @(negedge ref_d)
        sign = sampled;

    // runt check on the pump commands
    // a pulse that the watchdog cuts is meant to be short, so only pulses ended by the reset are checked
    always @(posedge up)
        up_rise_s = now_s();

    always @(posedge dn)
        dn_rise_s = now_s();

    always @(negedge up)
        if (!tripped && now_s() - up_rise_s < reset_delay_s - 1e-12) begin
            $display("assertion UP pulse %.4e s under the reset delay at %.6e", now_s() - up_rise_s, now_s());
            assertions++;
        end

    always @(negedge dn)
        if (!tripped && now_s() - dn_rise_s < reset_delay_s - 1e-12) begin
            $display("assertion DN pulse %.4e s under the reset delay at %.6e", now_s() - dn_rise_s, now_s());
            assertions++;
        end

endmodule
