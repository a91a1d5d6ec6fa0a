`timescale 1ps / 1fs

// One trigger on the model with the codes given as +codes=C1,C2,C3,C4; writes "time_ps far_mv" lines
// every 2 ps to the file named by +out.
module waveform_tb;

    logic       trig = 1'b0;
    logic [5:0] code [1:4];
    logic       ring_out;
    real        far_mv;

    tc_model model (
        .trig(trig), .ring_en(1'b0), .code1(code[1]), .code2(code[2]), .code3(code[3]), .code4(code[4]),
        .ring_out(ring_out), .far_mv(far_mv)
    );

    initial begin
        int values [1:4];
        string codes;
        string path;
        int fd;

        if (!$value$plusargs("codes=%s", codes) || !$value$plusargs("out=%s", path)
            || $sscanf(codes, "%d,%d,%d,%d", values[1], values[2], values[3], values[4]) != 4) begin
            $display("waveform_tb: give +codes=C1,C2,C3,C4 and +out=FILE");
            $fatal(1);
        end
        for (int k = 1; k <= 4; k++) begin
            if (values[k] < 0 || values[k] > 63) begin
                $display("waveform_tb: code %0d is out of range", values[k]);
                $fatal(1);
            end
            code[k] = values[k][5:0];
        end
        fd = $fopen(path, "w");
        if (fd == 0) begin
            $display("waveform_tb: cannot write %s", path);
            $fatal(1);
        end

        #1000 trig = 1'b1;
        repeat (1000) begin
            #2 $fdisplay(fd, "%0.1f %.6f", $realtime - 1000.0, far_mv);
        end
        $fclose(fd);
        $finish;
    end

endmodule
