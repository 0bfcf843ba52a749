`timescale 1ns/1fs

`ifndef MODEL_GAIN
`define MODEL_GAIN core.gain
`endif
`ifndef MODEL_STATE
`define MODEL_STATE core.state_code
`endif
`ifndef MODEL_REFUSED_ADDRESS
`define MODEL_REFUSED_ADDRESS core.refused_address
`endif

module pll_model;

    real duration_s;
    real trace_start_s;
    real reference_hz;
    real reset_release_s;
    real phase_step_s;
    real phase_step_time_s;
    real modulation_amplitude_s;
    real modulation_frequency_hz;
    real stop_start_s;
    real stop_length_s;
    real second_stop_start_s;
    real second_stop_length_s;
    real supply_time_s;
    real supply_step_v;
    real supply_sensitivity_per_v;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;

    logic       fb;
    logic       sign;
    logic [4:0] ratio;
    logic [6:0] code;
    logic [1:0] dtc_trim;
    logic [3:0] band;
    logic [3:0] bal;
    logic [3:0] trim;
    logic       enable;
    logic       arm;
    logic       sync;
    logic       hold;
    logic       prop_enable;
    logic       preset_int;
    logic       preset_prop;
    logic       cut;
    logic       force_up;
    logic       force_down;
    logic       out_enable;
    logic       locked;
    logic       ref_lost;
    logic       cal_done;
    logic       cal_failed;
    logic       trim_rail;
    logic       cal_stalled;
    logic       gain_saturated;
    logic       bal_saturated;
    logic       reg_refused;

    logic ref_d;
    logic pfd_up;
    logic pfd_dn;
    logic pfd_up_prop;
    logic pfd_dn_prop;
    logic pfd_trip;
    logic bias_ready;
    logic ring_enable;
    real  vmid;
    real  vpm;
    real  vint;
    real  vint_slope;
    real  vint_time;
    real  vprop;
    real  vprop_target;
    real  vprop_tau;
    real  vprop_time;
    real  phase_target;
    real  supply_factor = 1.0;
    int   ticks;
    int   dtc_assertions;
    int   pfd_assertions;
    int   divider_assertions;

    pll_logic core (
        .fb(fb),
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .sign(sign),
        .trip(pfd_trip),
        .reg_write(reg_write),
        .reg_address(reg_address),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .ratio(ratio),
        .code(code),
        .dtc_trim(dtc_trim),
        .band(band),
        .bal(bal),
        .trim(trim),
        .enable(enable),
        .arm(arm),
        .sync(sync),
        .hold(hold),
        .prop_enable(prop_enable),
        .preset_int(preset_int),
        .preset_prop(preset_prop),
        .cut(cut),
        .force_up(force_up),
        .force_down(force_down),
        .out_enable(out_enable),
        .locked(locked),
        .ref_lost(ref_lost),
        .cal_done(cal_done),
        .cal_failed(cal_failed),
        .trim_rail(trim_rail),
        .cal_stalled(cal_stalled),
        .gain_saturated(gain_saturated),
        .bal_saturated(bal_saturated),
        .reg_refused(reg_refused)
    );

    bias_model bias (
        .enable(enable),
        .ready(bias_ready),
        .vmid(vmid),
        .vpm(vpm)
    );

    dtc_model dtc (
        .ref_clk(ref_clk),
        .code(code),
        .trim(dtc_trim),
        .ref_d(ref_d),
        .assertions(dtc_assertions)
    );

    pfd_model pfd (
        .ref_d(ref_d),
        .fb(fb),
        .arm(arm),
        .up(pfd_up),
        .dn(pfd_dn),
        .up_prop(pfd_up_prop),
        .dn_prop(pfd_dn_prop),
        .trip(pfd_trip),
        .sign(sign),
        .assertions(pfd_assertions)
    );

    // crossed as in pll_core: the pumps source current on their own UP input and the ring
    // speeds up as VINT and VPROP fall, so the PFD's DN drives the pumps' UP
    pump_int_model pump_int (
        .up(pfd_dn),
        .dn(pfd_up),
        .hold(hold),
        .preset(preset_int),
        .bal(bal),
        .bias_ready(bias_ready),
        .vmid(vmid),
        .vint(vint),
        .vint_slope(vint_slope),
        .vint_time(vint_time)
    );

    pump_prop_model pump_prop (
        .up(pfd_dn_prop),
        .dn(pfd_up_prop),
        .enable(prop_enable),
        .trim(trim),
        .preset(preset_prop),
        .cut(cut),
        .force_up(force_up),
        .force_down(force_down),
        .bias_ready(bias_ready),
        .vpm(vpm),
        .vprop(vprop),
        .vprop_target(vprop_target),
        .vprop_tau(vprop_tau),
        .vprop_time(vprop_time)
    );

    assign ring_enable = enable & bias_ready;

    ring_model ring (
        .enable(ring_enable),
        .band(band),
        .vint(vint),
        .vint_slope(vint_slope),
        .vint_time(vint_time),
        .vprop(vprop),
        .vprop_target(vprop_target),
        .vprop_tau(vprop_tau),
        .vprop_time(vprop_time),
        .vpm(vpm),
        .supply_factor(supply_factor),
        .phase_target(phase_target),
        .ticks(ticks)
    );

    divider_model divider (
        .ratio(ratio),
        .sync(sync),
        .ref_d(ref_d),
        .ticks(ticks),
        .phase_target(phase_target),
        .fb(fb),
        .assertions(divider_assertions)
    );

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    function automatic real vint_now();
        return vint + vint_slope * (now_s() - vint_time);
    endfunction

    function automatic real vprop_now();
        if (vprop_tau <= 0.0)
            return vprop;
        return vprop_target + (vprop - vprop_target) * $exp(-(now_s() - vprop_time) / vprop_tau);
    endfunction

    // case, read before every other process of time zero wakes from its #0
    initial begin
        duration_s               = model_params::get("case.duration_s");
        trace_start_s            = model_params::get_or("case.trace_start_s", 0.0);
        reference_hz             = model_params::get("reference_hz");
        reset_release_s          = model_params::get_or("case.reset_release_s", 20e-9);
        phase_step_s             = model_params::get_or("case.phase_step_s", 0.0);
        phase_step_time_s        = model_params::get_or("case.phase_step_time_s", 0.0);
        modulation_amplitude_s   = model_params::get_or("case.modulation_amplitude_s", 0.0);
        modulation_frequency_hz  = model_params::get_or("case.modulation_frequency_hz", 0.0);
        stop_start_s             = model_params::get_or("case.stop_start_s", -1.0);
        stop_length_s            = model_params::get_or("case.stop_length_s", 0.0);
        second_stop_start_s      = model_params::get_or("case.second_stop_start_s", -1.0);
        second_stop_length_s     = model_params::get_or("case.second_stop_length_s", 0.0);
        supply_time_s            = model_params::get_or("case.supply_time_s", -1.0);
        supply_step_v            = model_params::get_or("case.supply_step_v", 0.0);
        supply_sensitivity_per_v = model_params::get_or("case.supply_sensitivity_per_v", 0.0);
    end

    // reference source
    function automatic real reference_shift(real nominal_s);
        real shift;
        shift = nominal_s >= phase_step_time_s ? phase_step_s : 0.0;
        shift += modulation_amplitude_s * $sin(2.0 * 3.141592653589793 * modulation_frequency_hz * nominal_s);
        return shift;
    endfunction

    function automatic bit reference_stopped(real nominal_s);
        return (stop_length_s > 0.0 && nominal_s >= stop_start_s && nominal_s < stop_start_s + stop_length_s)
               || (second_stop_length_s > 0.0 && nominal_s >= second_stop_start_s
                   && nominal_s < second_stop_start_s + second_stop_length_s);
    endfunction

    // a stopped reference keeps its level, and it resumes with the first grid edge that changes it
    initial begin : reference
        real half_period_s;
        real nominal_s;
        real edge_s;
        bit  stopped;
        longint index;
        #0;
        half_period_s = 0.5 / reference_hz;
        stopped = 0;
        for (index = 2; ; index++) begin
            nominal_s = index * half_period_s;
            edge_s = nominal_s + reference_shift(nominal_s);
            if (edge_s > now_s())
                #((edge_s - now_s()) * 1e9);
            if (reference_stopped(nominal_s)) begin
                if (!stopped)
                    $display("event reference_stopped 1 %.9e", now_s());
                stopped = 1;
            end else begin
                if (stopped)
                    $display("event reference_stopped 0 %.9e", now_s());
                stopped = 0;
                ref_clk = index % 2 == 0;
            end
        end
    end

    // supply step
    initial begin
        #0;
        if (supply_time_s >= 0.0) begin
            #(supply_time_s * 1e9);
            supply_factor = 1.0 + supply_sensitivity_per_v * supply_step_v;
            $display("event supply_step 1 %.9e", now_s());
        end
    end

    // reset and register writes
    initial begin : registers
        string path;
        int file;
        int address;
        int data;
        real write_s;
        rst_n = 1'b0;
        #0;
        #(reset_release_s * 1e9);
        rst_n = 1'b1;
        // the register block leaves reset two reference cycles later
        repeat (4)
            @(negedge ref_clk);
        if ($value$plusargs("writes=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("error cannot open %s", path);
                $fatal(1);
            end
            while ($fscanf(file, "%d %d %f", address, data, write_s) == 3) begin
                // the strobe falls before a wait, so the last write is not repeated meanwhile
                if (write_s > now_s()) begin
                    if (reg_write) begin
                        @(negedge ref_clk);
                        reg_write = 1'b0;
                    end
                    if (write_s > now_s())
                        #((write_s - now_s()) * 1e9);
                end
                @(negedge ref_clk);
                reg_write = 1'b1;
                reg_address = address[3:0];
                reg_wdata = data[15:0];
                $display("event write %0d %.9e", address * 65536 + data, now_s());
            end
            $fclose(file);
            @(negedge ref_clk);
            reg_write = 1'b0;
        end
    end

    // flags
    task automatic report(string name, logic value);
        if (!$isunknown(value))
            $display("event %s %0d %.9e", name, value, now_s());
    endtask

    always @(locked)         report("locked", locked);
    always @(ref_lost)       report("ref_lost", ref_lost);
    always @(cal_done)       report("cal_done", cal_done);
    always @(cal_stalled)    report("cal_stalled", cal_stalled);
    always @(gain_saturated) report("gain_saturated", gain_saturated);
    always @(bal_saturated)  report("bal_saturated", bal_saturated);
    always @(reg_refused)    report("reg_refused", reg_refused);
    always @(cal_failed)     report("cal_failed", cal_failed);
    always @(trim_rail)      report("trim_rail", trim_rail);
    always @(out_enable)     report("out_enable", out_enable);
    always @(arm)            report("arm", arm);
    always @(sync)           report("sync", sync);
    always @(hold)           report("hold", hold);
    always @(prop_enable)    report("prop_enable", prop_enable);

    always @(`MODEL_REFUSED_ADDRESS)
        if (!$isunknown(`MODEL_REFUSED_ADDRESS))
            $display("event refused_address %0d %.9e", `MODEL_REFUSED_ADDRESS, now_s());

    // trace, one line a reference cycle
    // A line is written half a reference period after REF_D rises, not on its fall, because a reference that
    // stops high holds REF_D high and would date the line to its return.
    int  trace_file = 0;
    real refd_rise_s = -1.0;
    real fb_last_s = -1.0;
    real fb_before_s = -1.0;
    real phase_before = 0.0;
    real time_before_s = -1.0;
    real average_hz = 0.0;
    int  row_id = 0;
    int  row_due = 0;

    initial begin
        string path;
        if ($value$plusargs("trace=%s", path)) begin
            trace_file = $fopen(path, "w");
            if (trace_file == 0) begin
                $display("error cannot open %s", path);
                $fatal(1);
            end
            $fdisplay(trace_file, "time_s error_s frequency_hz vint_v vprop_v gain bal trim band state flags");
        end
    end

    always @(posedge fb) begin
        fb_before_s = fb_last_s;
        fb_last_s = now_s();
    end

    always @(posedge ref_d) begin
        real phase_now;
        refd_rise_s = now_s();
        phase_now = ring.phase_at(refd_rise_s);
        if (time_before_s >= 0.0)
            average_hz = (phase_now - phase_before) / (refd_rise_s - time_before_s);
        phase_before = phase_now;
        time_before_s = refd_rise_s;
        row_id++;
        row_due <= #(0.5e9 / reference_hz) row_id;
    end

    always @(row_due) begin
        real error_s;
        real other_s;
        if (row_due == row_id && trace_file != 0 && refd_rise_s >= trace_start_s && fb_last_s >= 0.0) begin
            error_s = fb_last_s - refd_rise_s;
            other_s = fb_before_s - refd_rise_s;
            if (fb_before_s >= 0.0 && (other_s < 0.0 ? -other_s : other_s) < (error_s < 0.0 ? -error_s : error_s))
                error_s = other_s;
            $fdisplay(trace_file, "%.9e %.6e %.9e %.6f %.6f %0d %0d %0d %0d %0d %b%b%b%b%b%b%b",
                      refd_rise_s, error_s, average_hz, vint_now(), vprop_now(), `MODEL_GAIN, bal, trim, band,
                      `MODEL_STATE, locked, ref_lost, cal_done, cal_stalled, gain_saturated, bal_saturated,
                      reg_refused);
        end
    end

    // end of run
    initial begin
        #0;
        #(duration_s * 1e9);
        if (trace_file != 0)
            $fclose(trace_file);
        $display("done %.9e assertions %0d", now_s(), dtc_assertions + pfd_assertions + divider_assertions);
        $finish;
    end

endmodule
