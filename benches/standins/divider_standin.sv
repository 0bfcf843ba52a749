`timescale 1ns/1ps

module divider_standin #(
    parameter int PULSE = 4
) (
    input  logic [5:0] din,
    output logic [0:0] dout
);

    logic       clock;
    logic [4:0] ratio;
    logic [4:0] period = 5'd16;
    logic [4:0] count = '0;
    logic       feedback = 1'b0;

    assign {ratio, clock} = din;
    assign dout = feedback;

    // the ratio is read as FB falls, well after the logic has updated P for this cycle
    always @(posedge clock) begin
        if (count == period - 5'd1) begin
            count <= '0;
            feedback <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == 5'(PULSE - 1)) begin
                feedback <= 1'b0;
                if (ratio >= 5'(PULSE + 1) && (^ratio) !== 1'bx)
                    period <= ratio;
                else
                    $display("divider_standin: ratio %0d refused, %0d kept", ratio, period);
            end
        end
    end

endmodule
