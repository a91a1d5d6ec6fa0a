`timescale 1ps / 1fs

// Reset test of the counter: no unknown output bit once rst_n has been asserted
module reset_tb;

    localparam real REF_PERIOD_PS = 10000.0;
    localparam real RING_PERIOD_PS = 1704.0;
    localparam int  HELD_CYCLES = 4;
    localparam int  RUN_CYCLES = 90;
    localparam int  WATCHDOG_CYCLES = 2000;

    typedef enum int { RUNNING, STOPPED_LOW, STOPPED_HIGH } ring_state_t;

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       ring_clk = 1'b0;
    logic [9:0] count;
    logic       done;

    tc_ring_counter counter (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .ring_clk(ring_clk), .count(count), .done(done)
    );

    always #(REF_PERIOD_PS / 2.0) clk_ref = !clk_ref;

    // Watchdog
    int ref_cycles = 0;

    always @(posedge clk_ref) begin
        ref_cycles++;
        if (ref_cycles > WATCHDOG_CYCLES) begin
            $display("reset_tb: no result after %0d reference cycles", WATCHDOG_CYCLES);
            $fatal(1);
        end
    end

    // Ring clock
    // A stopped ring holds whatever level the case gives it.
    ring_state_t ring_state = STOPPED_LOW;

    always begin
        #(RING_PERIOD_PS / 2.0);
        if (ring_state == RUNNING) ring_clk = !ring_clk;
    end

    // Check points
    // unknown_outputs is the number of output bits (count[9:0] and done) seen x or z, summed over
    // every check point.
    int checks = 0;
    int unknown_outputs = 0;
    int case_unknown;

    task automatic check();
        int bits = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if ($isunknown(count[bit_index])) bits++;
        if ($isunknown(done)) bits++;
        checks++;
        case_unknown += bits;
        unknown_outputs += bits;
    endtask

    // One case
    // start_level is held through reset and after it. A measurement under way is started before
    // reset, and a later start pulse runs a whole measurement after release.
    task automatic run_case(input int number, input logic start_level, input ring_state_t state,
                            input bit under_way, input bit start_after, input real reset_ps);
        case_unknown = 0;

        ring_state = state;
        if (state == STOPPED_LOW) ring_clk = 1'b0;
        if (state == STOPPED_HIGH) ring_clk = 1'b1;

        if (under_way) begin
            @(negedge clk_ref) start = 1'b1;
            @(negedge clk_ref) start = 1'b0;
            repeat (10) @(negedge clk_ref);
        end
        @(negedge clk_ref) start = start_level;

        // asserted
        #1234 rst_n = 1'b0;
        #1 check();
        if (reset_ps > 0.0) begin
            #(reset_ps) rst_n = 1'b1;
        end else begin
            repeat (HELD_CYCLES) begin
                @(negedge clk_ref);
                check();
            end
            #3210 rst_n = 1'b1;
        end

        // released
        #1 check();
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk_ref);
            check();
            if (start_after && cycle == 5) start = 1'b1;
            if (start_after && cycle == 7) start = 1'b0;
        end

        $display("case %0d start %b ring %s under_way %0d start_after %0d reset_ps %.0f count %0d done %b unknown %0d",
                 number, start_level, state.name(), under_way, start_after, reset_ps, count, done,
                 case_unknown);
    endtask

    // Cases
    // The first case starts from power-up, with every flop unknown until reset is asserted.
    initial begin
        run_case(0, 1'b0, RUNNING, 1'b0, 1'b1, 0.0);
        run_case(1, 1'b1, RUNNING, 1'b0, 1'b0, 0.0);
        run_case(2, 1'b0, STOPPED_LOW, 1'b0, 1'b1, 0.0);
        run_case(3, 1'b1, STOPPED_LOW, 1'b0, 1'b0, 0.0);
        run_case(4, 1'b0, STOPPED_HIGH, 1'b0, 1'b1, 0.0);
        run_case(5, 1'b1, STOPPED_HIGH, 1'b0, 1'b0, 0.0);
        run_case(6, 1'b0, RUNNING, 1'b1, 1'b1, 0.0);
        run_case(7, 1'b1, RUNNING, 1'b1, 1'b0, 0.0);
        run_case(8, 1'b0, STOPPED_LOW, 1'b1, 1'b1, 0.0);
        run_case(9, 1'b0, RUNNING, 1'b1, 1'b1, 700.0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
