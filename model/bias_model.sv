`timescale 1ns/1fs

module bias_model (
    input  logic enable,
    output logic ready,
    output real  vmid,
    output real  vpm
);

    real vmid_v;
    real vpm_v;
    bit  loaded = 0;

    task automatic update();
        if (!loaded) begin
            vmid_v = model_params::get("bias.vmid_v");
            vpm_v  = model_params::get("bias.vpm_v");
            loaded = 1;
        end
        ready = enable === 1'b1;
        vmid  = ready ? vmid_v : 0.0;
        vpm   = ready ? vpm_v : 0.0;
    endtask

    initial update();

    always @(enable)
        update();

endmodule
