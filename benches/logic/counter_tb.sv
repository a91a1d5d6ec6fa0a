`timescale 1ps / 1fs

// Self-checking counter testbench on the model's ring, fastest corner's period to slowest
module counter_tb;

    localparam real REF_PERIOD_PS = 10000.0;
    localparam int  WINDOW_CYCLES = 32;
    localparam int  PERIODS = 25;
    localparam int  PHASES = 8;
    localparam int  DONE_CYCLES = 64;
    localparam int  STILL_CYCLES = 8;
    localparam int  WATCHDOG_CYCLES = PERIODS * PHASES * (DONE_CYCLES + STILL_CYCLES + 8) + 100;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       ring_en = 1'b0;
    logic       ring_out;
    real        far_mv;
    logic [9:0] count;
    logic       done;

    tc_model model (
        .trig(1'b0), .ring_en(ring_en), .code1(6'd0), .code2(6'd0), .code3(6'd0), .code4(6'd0),
        .ring_out(ring_out), .far_mv(far_mv)
    );

    tc_ring_counter counter (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .ring_clk(ring_out), .count(count), .done(done)
    );

    always #(REF_PERIOD_PS / 2.0) clk_ref = !clk_ref;

    // Watchdog
    int ref_cycles = 0;

    always @(posedge clk_ref) begin
        ref_cycles++;
        if (ref_cycles > WATCHDOG_CYCLES) begin
            $display("counter_tb: no result after %0d reference cycles", WATCHDOG_CYCLES);
            $fatal(1);
        end
    end

    // Ring periods in ps
    // The four corners' simulated periods, a 100 ps sweep from 1.20 to 2.60 ns, and odd ones. At 1250,
    // 1600, 2000 and 2500 ps the window holds a whole number of periods, and some phases put rising
    // ring edges on clk_ref edges.
    real periods [0:PERIODS-1];

    initial begin
        periods[0] = 1253.0;
        periods[1] = 1704.0;
        periods[2] = 2394.0;
        periods[3] = 2482.0;
        for (int step = 0; step < 15; step++) periods[4 + step] = 1200.0 + 100.0 * step;
        periods[19] = 1250.0;
        periods[20] = 1333.3;
        periods[21] = 1777.7;
        periods[22] = 1428.6;
        periods[23] = 2222.2;
        periods[24] = 2599.9;
    end

    // One reading
    // Both ends of the window reach the ring domain through the same two flops, so each end lands on
    // a rising ring edge and the count is the number of rising edges in 320 ns. That is 320 ns / P
    // rounded down or up, within one of the real quotient. A window one reference cycle short or long
    // moves the count by 10 ns / P, at least 3.8 at the slowest period we run, so a tolerance of one
    // passes every correct reading and still catches such a fault.
    int readings = 0;
    int failures = 0;

    task automatic take_reading(input real period_ps, input int phase);
        int         cycles;
        logic       fell;
        logic [9:0] first;
        real        expected;
        string      verdict;

        ring_en = 1'b0;
        repeat (2) @(posedge clk_ref);
        model.ring_period_ps = period_ps;
        #(phase * period_ps / PHASES) ring_en = 1'b1;

        @(negedge clk_ref) start = 1'b1;
        @(negedge clk_ref) start = 1'b0;
        fell = (done === 1'b0);

        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(negedge clk_ref);
            cycles++;
        end
        first = count;
        repeat (STILL_CYCLES) @(negedge clk_ref);

        expected = WINDOW_CYCLES * REF_PERIOD_PS / period_ps;
        if (!fell) verdict = "done did not fall";
        else if (done !== 1'b1) verdict = "done never rose";
        else if ($isunknown(first) || $isunknown(count)) verdict = "unknown count";
        else if (count !== first) verdict = "count moved after done";
        else if (count - expected > 1.0 || expected - count > 1.0) verdict = "off";
        else verdict = "ok";

        readings++;
        if (verdict != "ok") failures++;
        $display("period_ps %.1f phase %0d count %0d expected %.2f done_cycles %0d %s",
                 period_ps, phase, count, expected, cycles, verdict);
    endtask

    // Sweep
    initial begin
        repeat (3) @(negedge clk_ref);
        #1234 rst_n = 1'b1;

        for (int index = 0; index < PERIODS; index++)
            for (int phase = 0; phase < PHASES; phase++)
                take_reading(periods[index], phase);

        $display("failures = %0d", failures);
        $display("readings = %0d", readings);
        $finish;
    end

endmodule
