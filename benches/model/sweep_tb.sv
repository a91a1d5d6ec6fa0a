`timescale 1ps / 1fs

// Full code sweep of tap 1 on the model, the other taps at 0: one line "code peak_mv" a code.
module sweep_tb;

    localparam real SLOT_PS = 5000.0;

    logic       trig = 1'b0;
    logic [5:0] code1 = '0;
    logic       ring_out;
    real        far_mv;

    tc_model model (
        .trig(trig), .ring_en(1'b0), .code1(code1), .code2(6'd0), .code3(6'd0), .code4(6'd0),
        .ring_out(ring_out), .far_mv(far_mv)
    );

    real lowest;

    always @(far_mv) if (far_mv < lowest) lowest = far_mv;

    initial begin
        for (int code = 0; code < 64; code++) begin
            code1 = code[5:0];
            lowest = 0.0;
            #(SLOT_PS / 2.0) trig = 1'b1;
            #(SLOT_PS / 2.0) trig = 1'b0;
            $display("code %0d peak_mv %.6f", code, -lowest);
        end
        $finish;
    end

endmodule
