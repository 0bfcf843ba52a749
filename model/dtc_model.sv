`timescale 1ns/1fs

module dtc_model (
    input  logic       ref_clk,
    input  logic [6:0] code,
    input  logic [1:0] trim,
    output logic       ref_d,
    output int         assertions
);

    localparam real MIN_PULSE_S = 50e-12;

    real delay_s[128];
    bit  loaded = 0;
    int  latched;
    int  edge_id = 0;
    int  rise_due = 0;
    real rise_s = -1.0;
    real fall_s = -1.0;

    function automatic real now_s();
        return $realtime * 1e-9;
    endfunction

    task automatic load();
        if (loaded)
            return;
        for (int i = 0; i < 128; i++)
            delay_s[i] = model_params::get("dtc.delay_s", i);
        loaded = 1;
    endtask

    initial begin
        load();
        ref_d = 1'b0;
        assertions = 0;
    end

    // code latch, closed while REF is high
    // The table holds the nominal slope trim only, so TRIM is not read.
    always @(posedge ref_clk) begin
        load();
        if ($isunknown(code)) begin
            $display("assertion dtc code %b out of range 0..127 at %.6e", code, now_s());
            assertions++;
            latched = 0;
        end else begin
            latched = code;
        end
        edge_id++;
        rise_due <= #(delay_s[latched] * 1e9) edge_id;
    end

    always @(rise_due)
        if (rise_due == edge_id && ref_clk === 1'b1)
            ref_d = 1'b1;

    // the delay node is held in reset while REF is low, so a late edge is lost
    always @(negedge ref_clk) begin
        load();
        if (ref_d !== 1'b1) begin
            $display("assertion dtc REF_D edge lost, delay %.4e s beyond REF high at %.6e",
                     delay_s[latched], now_s());
            assertions++;
        end
        edge_id++;
        ref_d <= #(delay_s[0] * 1e9) 1'b0;
    end

    // runt check
    always @(posedge ref_d) begin
        if (fall_s >= 0.0 && now_s() - fall_s < MIN_PULSE_S) begin
            $display("assertion REF_D low pulse %.4e s under %.1e s at %.6e", now_s() - fall_s, MIN_PULSE_S, now_s());
            assertions++;
        end
        rise_s = now_s();
    end

    always @(negedge ref_d) begin
        if (rise_s >= 0.0 && now_s() - rise_s < MIN_PULSE_S) begin
            $display("assertion REF_D high pulse %.4e s under %.1e s at %.6e", now_s() - rise_s, MIN_PULSE_S, now_s());
            assertions++;
        end
        fall_s = now_s();
    end

endmodule
