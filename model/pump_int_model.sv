`timescale 1ns/1fs

module pump_int_model (
    input  logic       up,
    input  logic       dn,
    input  logic       hold,
    input  logic       preset,
    input  logic [3:0] bal,
    input  logic       bias_ready,
    input  real        vmid,
    output real        vint,
    output real        vint_slope,
    output real        vint_time
);

    real up_a[16];
    real down_a[16];
    real ci_f;
    real leak_a;
    real vdd_v;
    bit  loaded = 0;
    int  rail_id = 0;
    int  rail_due = 0;
    real release_v = -1.0;
    logic preset_before = 1'b0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic load();
        if (loaded)
            return;
        for (int i = 0; i < 16; i++) begin
            up_a[i]   = model_params::get("pump_int.up_a", i);
            down_a[i] = model_params::get("pump_int.down_a", i);
        end
        ci_f   = model_params::get("pump_int.ci_f");
        leak_a = model_params::get("pump_int.leak_a");
        vdd_v  = model_params::get("vdd_v");
        vint_time  = 0.0;
        vint       = model_params::get("pump_int.start_v");
        vint_slope = 0.0;
        release_v  = model_params::get_or("pump_int.release_v", -1.0);
        loaded = 1;
    endtask

    // vint, vint_slope and vint_time describe the node exactly until the next change
    task automatic update();
        real value;
        real current;
        real slope;
        int  code;
        load();
        value = vint + vint_slope * (now_s() - vint_time);
        value = value < 0.0 ? 0.0 : (value > vdd_v ? vdd_v : value);
        // a manual start places the node at its operating point when the preset first lets go
        if (preset_before === 1'b1 && preset !== 1'b1 && release_v >= 0.0) begin
            value = release_v;
            release_v = -1.0;
        end
        preset_before = preset;
        code = $isunknown(bal) ? 0 : int'(bal);
        current = leak_a;
        if (bias_ready && hold !== 1'b1) begin
            if (up === 1'b1)
                current += up_a[code];
            if (dn === 1'b1)
                current -= down_a[code];
        end
        slope = current / ci_f;
        if (preset === 1'b1) begin
            value = vmid;
            slope = 0.0;
        end
        if ((value >= vdd_v && slope > 0.0) || (value <= 0.0 && slope < 0.0))
            slope = 0.0;

        vint_time  = now_s();
        vint       = value;
        vint_slope = slope;

        // stop at the rails
        rail_id++;
        if (slope > 0.0)
            rail_due <= #(rail_delay((vdd_v - value) / slope * 1e9)) rail_id;
        else if (slope < 0.0)
            rail_due <= #(rail_delay(value / -slope * 1e9)) rail_id;
    endtask

    // A delay rounded to the 1 fs precision can land a node just short of a rail, and a remainder that
    // rounds to zero would then reschedule the update at the same time for ever, so it waits one step.
    function automatic real rail_delay(real delay_ns);
        return delay_ns < 1e-6 ? 1e-6 : delay_ns;
    endfunction

    initial
        load();

    always @(up or dn or hold or preset or bal or bias_ready or vmid)
        update();

    always @(rail_due)
        if (rail_due == rail_id)
            update();

endmodule
