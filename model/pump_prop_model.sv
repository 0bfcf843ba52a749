`timescale 1ns/1fs

module pump_prop_model (
    input  logic       up,
    input  logic       dn,
    input  logic       enable,
    input  logic [3:0] trim,
    input  logic       preset,
    input  logic       cut,
    input  logic       force_up,
    input  logic       force_down,
    input  logic       bias_ready,
    input  real        vpm,
    output real        vprop,
    output real        vprop_target,
    output real        vprop_tau,
    output real        vprop_time
);

    real up_a[16];
    real down_a[16];
    real rp_ohm;
    real cp_f;
    bit  loaded = 0;
    real release_v = -1.0;
    logic preset_before = 1'b0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic load();
        if (loaded)
            return;
        for (int i = 0; i < 16; i++) begin
            up_a[i]   = model_params::get("pump_prop.up_a", i);
            down_a[i] = model_params::get("pump_prop.down_a", i);
        end
        rp_ohm = model_params::get("pump_prop.rp_ohm");
        cp_f   = model_params::get("pump_prop.cp_f");
        vprop_time   = 0.0;
        vprop        = model_params::get("pump_prop.start_v");
        vprop_target = vprop;
        vprop_tau    = 0.0;
        release_v    = model_params::get_or("pump_prop.release_v", -1.0);
        loaded = 1;
    endtask

    // the node relaxes from vprop towards vprop_target with vprop_tau, from vprop_time on
    task automatic update();
        real value;
        real current;
        logic drive_up;
        logic drive_down;
        int  code;
        load();
        value = vprop;
        if (vprop_tau > 0.0)
            value = vprop_target + (vprop - vprop_target) * $exp(-(now_s() - vprop_time) / vprop_tau);
        // a manual start places the node at its operating point when the preset first lets go
        if (preset_before === 1'b1 && preset !== 1'b1 && release_v >= 0.0) begin
            value = release_v;
            release_v = -1.0;
        end
        preset_before = preset;
        code = $isunknown(trim) ? 0 : int'(trim);
        drive_up   = cut === 1'b1 ? force_up : up;
        drive_down = cut === 1'b1 ? force_down : dn;
        current = 0.0;
        if (bias_ready && enable === 1'b1) begin
            if (drive_up === 1'b1)
                current += up_a[code];
            if (drive_down === 1'b1)
                current -= down_a[code];
        end

        vprop_time = now_s();
        if (preset === 1'b1) begin
            vprop        = vpm;
            vprop_target = vpm;
            vprop_tau    = 0.0;
        end else begin
            vprop        = value;
            vprop_target = vpm + current * rp_ohm;
            vprop_tau    = rp_ohm * cp_f;
        end
    endtask

    initial
        load();

    always @(up or dn or enable or trim or preset or cut or force_up or force_down or bias_ready or vpm)
        update();

endmodule
