`timescale 1ns / 1ps

// Ring-period counter for production test of the delay line. A start edge clears the
// count and opens a window of exactly 32 clk_ref cycles, which a two-flop synchronizer
// carries into the ring domain. There ring_clk edges are counted while the window is
// open, and done rises a few reference cycles after the window closes.
//
// The ring runs faster than a synchronous 10-bit increment can settle at the slow
// corners, so the low bits are a ripple chain of toggle flops, each clocked by the
// falling edge of the bit below, and only the top bits form a synchronous counter.
module tc_ring_counter (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ring_clk,
    output logic [9:0] count,
    output logic       done
);

    // The closed window reaches the ring domain within three ring periods (7.5 ns at the
    // slowest ring) and the ripple settles a few ns later, so two reference cycles suffice.
    localparam int WINDOW_CYCLES = 32;
    localparam int SETTLE_CYCLES = 2;
    localparam int RIPPLE_BITS = 4;

    // Reference domain
    logic       start_prev;
    logic       clear;
    logic       window;
    logic       settling;
    logic [4:0] cycles;

    wire idle = !clear && !window && !settling;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start_prev <= 1'b0;
            clear      <= 1'b0;
            window     <= 1'b0;
            settling   <= 1'b0;
            cycles     <= '0;
            done       <= 1'b0;
        end else begin
            start_prev <= start;
            clear      <= 1'b0;

            if (idle && start && !start_prev) begin
                clear <= 1'b1;
                done  <= 1'b0;
            end

            if (clear) begin
                window <= 1'b1;
                cycles <= '0;
            end

            if (window) begin
                cycles <= cycles + 1'b1;
                if (cycles == WINDOW_CYCLES - 1) begin
                    window   <= 1'b0;
                    settling <= 1'b1;
                    cycles   <= '0;
                end
            end

            if (settling) begin
                cycles <= cycles + 1'b1;
                if (cycles == SETTLE_CYCLES - 1) begin
                    settling <= 1'b0;
                    done     <= 1'b1;
                end
            end
        end
    end

    // Count clear
    // clear is a flop output and rst_n is static during a measurement, so this reset is
    // glitch-free. Its release may fall near a ring edge, which is harmless because the
    // synchronized window is still low and every counting flop then holds its reset value.
    wire count_clear_n = rst_n && !clear;

    // Window synchronizer
    logic [1:0] window_sync;

    always_ff @(posedge ring_clk or negedge rst_n) begin
        if (!rst_n) window_sync <= '0;
        else        window_sync <= {window_sync[0], window};
    end

    wire counting = window_sync[1];

    // Ripple bits
    wire [RIPPLE_BITS-1:0] ripple;

    for (genvar stage = 0; stage < RIPPLE_BITS; stage++) begin : ripple_stage
        logic toggle;

        if (stage == 0) begin : first
            always_ff @(posedge ring_clk or negedge count_clear_n) begin
                if (!count_clear_n) toggle <= 1'b0;
                else if (counting)  toggle <= !toggle;
            end
        end else begin : next
            always_ff @(negedge ripple[stage-1] or negedge count_clear_n) begin
                if (!count_clear_n) toggle <= 1'b0;
                else                toggle <= !toggle;
            end
        end

        assign ripple[stage] = toggle;
    end

    // Upper bits
    // These run at 1/16 of the ring rate, so a plain increment meets timing.
    logic [9-RIPPLE_BITS:0] upper;

    always_ff @(negedge ripple[RIPPLE_BITS-1] or negedge count_clear_n) begin
        if (!count_clear_n) upper <= '0;
        else                upper <= upper + 1'b1;
    end

    // count is read in the reference domain without a synchronizer. At the slowest ring it stops
    // moving about 10 ns before done rises, so the flow treats this crossing as a false path.
    assign count = {upper, ripple};

endmodule
