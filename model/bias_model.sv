`timescale 1ns/1fs

module bias_model (
    input  logic enable,
    output logic ready,
    output real  vmid,
    output real  vpm
);

    // VPM and VMID settle behind the precharged ladder tap after enable. Transient runs of the bias with
    // the idle proportional pump from an operating point with EN low put them within 1 % after 62 to
    // 81 ns (VPM) and 71 to 104 ns (VMID with its 10 pF) at typical and slow, and this time constant
    // gets there after 69 ns.
    localparam real RISE_NS = 15.0;
    localparam real STEP_NS = 1.0;
    localparam real SETTLED_NS = 10.0 * RISE_NS;

    real vmid_v;
    real vpm_v;
    real enabled_ns = 0.0;
    bit  loaded = 0;

    task automatic update();
        real level;
        if (!loaded) begin
            vmid_v = model_params::get("bias.vmid_v");
            vpm_v  = model_params::get("bias.vpm_v");
            loaded = 1;
        end
        ready = enable === 1'b1;
        level = $realtime - enabled_ns >= SETTLED_NS ? 1.0 : 1.0 - $exp(-($realtime - enabled_ns) / RISE_NS);
        vmid  = ready ? vmid_v * level : 0.0;
        vpm   = ready ? vpm_v * level : 0.0;
    endtask

    initial update();

    always @(enable) begin
        enabled_ns = $realtime;
        update();
    end

    // rise
    always begin
        @(posedge ready);
        while (ready && $realtime - enabled_ns < SETTLED_NS) begin
            #(STEP_NS);
            update();
        end
        update();
    end

endmodule
