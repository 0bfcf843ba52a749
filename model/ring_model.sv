`timescale 1ns/1fs

module ring_model (
    input  logic       enable,
    input  logic [3:0] band,
    input  real        vint,
    input  real        vint_slope,
    input  real        vint_time,
    input  real        vprop,
    input  real        vprop_target,
    input  real        vprop_tau,
    input  real        vprop_time,
    input  real        vpm,
    input  real        supply_factor,
    input  real        phase_target,
    output int         ticks
);

    localparam int MAX_POINTS = 64;

    real grid_v[MAX_POINTS];
    real frequency_hz[16][MAX_POINTS];
    real kappa_p[16];
    int  points;
    bit  loaded = 0;

    // state at the last change of any input, in seconds, volts and cycles
    real phase = 0.0;
    real last_s = 0.0;
    real base_hz;
    real slope_hz;
    real vint_rate;
    real prop_now;
    real prop_end;
    real prop_tau;
    real prop_gain;
    real scale;
    bit  running = 0;
    int  wake_id = 0;
    int  wake_due = 0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic load();
        if (loaded)
            return;
        points = model_params::size("ring.vint_v");
        if (points < 2 || points > MAX_POINTS) begin
            $display("error ring.vint_v has %0d points, 2 to %0d expected", points, MAX_POINTS);
            $fatal(1);
        end
        for (int i = 0; i < points; i++)
            grid_v[i] = model_params::get("ring.vint_v", i);
        for (int b = 0; b < 16; b++) begin
            for (int i = 0; i < points; i++)
                frequency_hz[b][i] = model_params::get("ring.frequency_hz", b * points + i);
            kappa_p[b] = model_params::get("ring.kappa_p_per_v", b);
        end
        ticks = 0;
        loaded = 1;
    endtask

    // f = scale * (base + slope * vint_rate * x) * (1 + kp * (vprop(x) - vpm)), x from last_s
    function automatic real rate(real x);
        real decay;
        real prop;
        if (!running)
            return 0.0;
        decay = prop_tau > 0.0 ? $exp(-x / prop_tau) : 0.0;
        prop = prop_end + (prop_now - prop_end) * decay;
        return scale * (base_hz + slope_hz * vint_rate * x) * (1.0 + prop_gain * (prop - vpm));
    endfunction

    function automatic real advance(real x);
        real steady;
        real swing;
        real decay;
        real result;
        if (!running || x <= 0.0)
            return 0.0;
        steady = 1.0 + prop_gain * (prop_end - vpm);
        swing = prop_gain * (prop_now - prop_end);
        result = steady * (base_hz * x + 0.5 * slope_hz * vint_rate * x * x);
        if (prop_tau > 0.0) begin
            decay = $exp(-x / prop_tau);
            result += swing * (base_hz * prop_tau * (1.0 - decay)
                      + slope_hz * vint_rate * (prop_tau * prop_tau * (1.0 - decay) - prop_tau * x * decay));
        end
        return scale * result;
    endfunction

    function automatic real phase_at(real time_s);
        return phase + advance(time_s - last_s);
    endfunction

    // band curve, linear between grid points and flat beyond the ends
    // The slope is taken at each update, so a VINT ramp that crosses a grid point between two updates uses
    // the old segment's slope until the next FB half-cycle.
    task automatic interpolate(input real v, input int b, output real value, output real slope);
        if (v <= grid_v[0]) begin
            value = frequency_hz[b][0];
            slope = 0.0;
        end else if (v >= grid_v[points - 1]) begin
            value = frequency_hz[b][points - 1];
            slope = 0.0;
        end else begin
            int i;
            i = 0;
            while (v > grid_v[i + 1])
                i++;
            slope = (frequency_hz[b][i + 1] - frequency_hz[b][i]) / (grid_v[i + 1] - grid_v[i]);
            value = frequency_hz[b][i] + slope * (v - grid_v[i]);
        end
    endtask

    task automatic snapshot();
        real t;
        real v;
        int  b;
        t = now_s();
        v = vint + vint_slope * (t - vint_time);
        b = $isunknown(band) ? 0 : int'(band);
        interpolate(v, b, base_hz, slope_hz);
        vint_rate = vint_slope;
        prop_end = vprop_target;
        prop_tau = vprop_tau;
        prop_now = vprop_tau > 0.0 ? vprop_target + (vprop - vprop_target) * $exp(-(t - vprop_time) / vprop_tau)
                                   : vprop;
        prop_gain = kappa_p[b];
        scale = supply_factor;
        running = enable === 1'b1;
    endtask

    // time to the target phase by Newton steps on the exact phase integral
    task automatic schedule();
        real remaining;
        real x;
        real step;
        real speed;
        wake_id++;
        remaining = phase_target - phase;
        if (!running)
            return;
        if (remaining <= 0.0) begin
            wake_due <= wake_id;
            return;
        end
        speed = rate(0.0);
        x = speed > 0.0 ? remaining / speed : 0.0;
        for (int i = 0; i < 50 && speed > 0.0; i++) begin
            speed = rate(x);
            step = (advance(x) - remaining) / speed;
            x -= step;
            if (x < 0.0)
                x = 0.0;
            if (step < 1e-18 && step > -1e-18)
                break;
        end
        if (!(speed > 0.0) || !(x < 1.0)) begin
            $display("error ring frequency %g Hz at %.6e s in band %0d", speed, now_s() + x, band);
            $fatal(1);
        end
        wake_due <= #(x * 1e9) wake_id;
    endtask

    task automatic update();
        real t;
        load();
        t = now_s();
        phase += advance(t - last_s);
        last_s = t;
        snapshot();
        schedule();
    endtask

    initial
        load();

    always @(enable or band or vint or vint_slope or vint_time or vprop or vprop_target or vprop_tau
             or vprop_time or vpm or supply_factor or phase_target)
        update();

    always @(wake_due)
        if (wake_due == wake_id) begin
            phase = phase_target;
            last_s = now_s();
            snapshot();
            ticks++;
        end

endmodule
