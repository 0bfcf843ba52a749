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
    real width_s[32];
    real charge_c[32];
    int  points = 0;
    int  table_code;
    bit  loaded = 0;
    real up_since = -1.0;
    real down_since = -1.0;
    real up_width = 0.0;
    real down_width = 0.0;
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
        points = model_params::size("pump_prop.pulse_width_s");
        for (int i = 0; i < points; i++) begin
            width_s[i]  = model_params::get("pump_prop.pulse_width_s", i);
            charge_c[i] = model_params::get("pump_prop.pulse_charge_c", i);
        end
        if (points > 0)
            table_code = int'(model_params::get("pump_prop.pulse_trim"));
        vprop_time   = 0.0;
        vprop        = model_params::get("pump_prop.start_v");
        vprop_target = vprop;
        vprop_tau    = 0.0;
        release_v    = model_params::get_or("pump_prop.release_v", -1.0);
        loaded = 1;
    endtask

    // charge of the PFD-driven runs at a difference of UP and DN widths, linear between their points
    function automatic real measured_charge(real difference);
        int i;
        i = 0;
        while (i < points - 2 && difference > width_s[i + 1])
            i++;
        return charge_c[i] + (charge_c[i + 1] - charge_c[i]) * (difference - width_s[i])
               / (width_s[i + 1] - width_s[i]);
    endfunction

    // A pulse pair leaves on Cp the charge that the PFD-driven runs gave at its width difference, scaled to the
    // code's currents. The code's currents flow while the switches are on, and the rest is added when the pair
    // ends. Beyond the runs' widths the rest at the nearest end holds, so longer pulses add the currents alone.
    function automatic real remainder(int code);
        real difference;
        real shorter;
        real scale;
        real delivered;
        if (points == 0)
            return 0.0;
        difference = up_width - down_width;
        difference = difference < width_s[0] ? width_s[0]
                     : (difference > width_s[points - 1] ? width_s[points - 1] : difference);
        shorter = up_width < down_width ? up_width : down_width;
        scale = (up_a[code] + down_a[code]) / (up_a[table_code] + down_a[table_code]);
        delivered = up_a[code] * (shorter + (difference > 0.0 ? difference : 0.0))
                    - down_a[code] * (shorter + (difference < 0.0 ? -difference : 0.0));
        return scale * measured_charge(difference) - delivered;
    endfunction

    // the node relaxes from vprop towards vprop_target with vprop_tau, from vprop_time on
    task automatic update();
        real value;
        real current;
        logic drive_up;
        logic drive_down;
        bit  up_on;
        bit  down_on;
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

        // widths of the PFD's pulses while they carry current, forced pulses left out
        up_on   = bias_ready === 1'b1 && enable === 1'b1 && cut !== 1'b1 && up === 1'b1;
        down_on = bias_ready === 1'b1 && enable === 1'b1 && cut !== 1'b1 && dn === 1'b1;
        if (up_since >= 0.0 && !up_on) begin
            up_width += now_s() - up_since;
            up_since = -1.0;
        end
        if (down_since >= 0.0 && !down_on) begin
            down_width += now_s() - down_since;
            down_since = -1.0;
        end
        if (up_on && up_since < 0.0)
            up_since = now_s();
        if (down_on && down_since < 0.0)
            down_since = now_s();
        if (!up_on && !down_on && (up_width > 0.0 || down_width > 0.0)) begin
            value += remainder(code) / cp_f;
            up_width = 0.0;
            down_width = 0.0;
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
