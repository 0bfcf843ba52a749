`timescale 1ns/1fs

// stands for pll_model around output_period_monitor: a 10-period stop from 100 ns, and a ring at 4 GHz
// that runs 2 % faster from 118.5 ns
module pll_model;

    real stop_start_s = 100e-9;
    real stop_length_s = 40e-9;
    real second_stop_start_s = -1.0;
    real second_stop_length_s = 0.0;
    real supply_time_s = -1.0;
    real phase_step_s = 0.0;
    real phase_step_time_s = 0.0;
    real reference_hz = 250e6;
    logic locked = 1'b0;
    logic out_enable = 1'b1;

    ring_stub ring ();

    initial #200 $finish;

endmodule

module ring_stub;

    function automatic real phase_at(real time_s);
        if (time_s < 118.5e-9)
            return 4e9 * time_s;
        return 4e9 * 118.5e-9 + 4.08e9 * (time_s - 118.5e-9);
    endfunction

endmodule
