`timescale 1ns/1fs

module pfd_model_tb #(
    parameter int ARM = 1
);

    localparam int CYCLES = 12;
    localparam real FIRST_NS = 10.0;
    localparam real PERIOD_NS = 4.0;

    // FB minus REF_D of each cycle, in ps
    real offsets_ps[CYCLES] = '{400.0, -400.0, 100.0, 100.0, -100.0, 5.0, -5.0, 1.0, -300.0, 300.0, 2.0, 4.0};

    logic ref_d = 1'b0;
    logic fb = 1'b0;
    logic arm = ARM;
    logic up, dn, up_prop, dn_prop, trip, sign;
    int   assertions;

    pfd_model dut (.*);

    real up_rise_ns, dn_rise_ns, up_prop_rise_ns, dn_prop_rise_ns;
    real up_ps = -1.0, dn_ps = -1.0, up_prop_ps = -1.0, dn_prop_ps = -1.0;

    always @(posedge up) up_rise_ns = $realtime;
    always @(negedge up) up_ps = ($realtime - up_rise_ns) * 1e3;
    always @(posedge dn) dn_rise_ns = $realtime;
    always @(negedge dn) dn_ps = ($realtime - dn_rise_ns) * 1e3;
    always @(posedge up_prop) up_prop_rise_ns = $realtime;
    always @(negedge up_prop) up_prop_ps = ($realtime - up_prop_rise_ns) * 1e3;
    always @(posedge dn_prop) dn_prop_rise_ns = $realtime;
    always @(negedge dn_prop) dn_prop_ps = ($realtime - dn_prop_rise_ns) * 1e3;

    // REF_D and FB, each high for half a period
    initial begin
        for (int n = 0; n < CYCLES; n++) begin
            #(FIRST_NS + n * PERIOD_NS - $realtime) ref_d = 1'b1;
            #(PERIOD_NS / 2) ref_d = 1'b0;
        end
    end

    initial begin
        for (int n = 0; n < CYCLES; n++) begin
            #(FIRST_NS + n * PERIOD_NS + offsets_ps[n] * 1e-3 - $realtime) fb = 1'b1;
            #(PERIOD_NS / 2) fb = 1'b0;
        end
    end

    // one line a cycle: widths before REF_D falls, SIGN just before and just after it falls
    logic sign_before;

    initial begin
        $display("cycle offset_ps up_ps dn_ps up_prop_ps dn_prop_ps sign_before sign_after trip");
        for (int n = 0; n < CYCLES; n++) begin
            #(FIRST_NS + n * PERIOD_NS + PERIOD_NS / 2 - 0.01 - $realtime);
            sign_before = sign;
            #0.02;
            $display("%0d %.3f %.3f %.3f %.3f %.3f %0d %0d %0d", n, offsets_ps[n], up_ps, dn_ps, up_prop_ps,
                     dn_prop_ps, sign_before, sign, trip);
            up_ps = -1.0;
            dn_ps = -1.0;
            up_prop_ps = -1.0;
            dn_prop_ps = -1.0;
        end
        $display("pfd_model_tb done assertions %0d", assertions);
        $finish;
    end

endmodule
