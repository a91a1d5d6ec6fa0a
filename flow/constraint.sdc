# tc_ring_counter constraints, shared by the flow and benches/sta.tcl

current_design tc_ring_counter

# The flow runs a little under the fastest corner's ring period (ff_cold, 1.258 ns), and the sta bench
# passes each corner's simulated period through RING_PERIOD_NS.
if {[info exists ::env(RING_PERIOD_NS)]} {
    set ring_period $::env(RING_PERIOD_NS)
} else {
    set ring_period 1.2
}
set ref_period 10.0

# clocks
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]

# ripple stages
# Each toggle flop divides its clock by two. Stage 0 runs on the rising ring edge, and every later stage
# and the upper bits on the falling edge of the stage below. The tree builder crashes on a generated clock
# at a divider's own output, so the flow creates these only after clock tree synthesis (flow/post_cts.tcl
# sets clock_tree_built and reads this file again). Until then the ripple flops are untimed.
set ripple_clocks {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set master_pin [get_ports ring_clk]
    set master_clock ring_clk
    set edges {1 3 5}
    for {set stage 0} {$stage < 4} {incr stage} {
        # Synthesis names the flop after its generate block, which sta escapes and openroad does not.
        set divider_pin [get_pins "ripple_stage*${stage}*.toggle*/Q"]
        if {[llength $divider_pin] != 1} {
            error "ripple stage $stage: [llength $divider_pin] flop outputs match"
        }
        create_generated_clock -name ripple$stage -source $master_pin -master_clock $master_clock \
            -edges $edges $divider_pin
        lappend ripple_clocks ripple$stage
        set master_pin $divider_pin
        set master_clock ripple$stage
        set edges {2 4 6}
    }
}
set ring_clocks [get_clocks [concat ring_clk $ripple_clocks]]

# ports
set_input_delay 2.0 -clock clk_ref [get_ports {start rst_n}]
set_output_delay 2.0 -clock clk_ref [get_ports {count[*] done}]

# count is read only after done, which rises two reference cycles after the window closes, so no path
# from the ring domain to the reference domain is timed.
set_false_path -from $ring_clocks -to [get_clocks clk_ref]

# The window synchronizer and the clear of the count both start in the reference domain. We bound them to
# one ring period, so clear is released before counting can rise two ring edges later.
set_max_delay $ring_period -ignore_clock_latency -from [get_clocks clk_ref] -to $ring_clocks
set_false_path -hold -from [get_clocks clk_ref] -to $ring_clocks

# rst_n is static during a measurement, and the ring domain leaves reset with counting low.
set_false_path -from [get_ports rst_n] -to $ring_clocks
