# Routed tc_ring_counter timed at one Liberty corner and one ring period

foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC RING_PERIOD_NS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# design
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design tc_ring_counter

# constraints
# The ripple clocks exist only once the tree is built, as in the flow after clock tree synthesis.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Every driver with a load must carry the flow's parasitics. The tree builder's dummy loads drive nothing.
report_parasitic_annotation -report_unannotated > annotation.rpt
set annotation [open annotation.rpt]
set bare {}
foreach line [split [read $annotation] "\n"] {
    if {![regexp {^ (\S+)$} $line -> pin_name]} {
        continue
    }
    set pin [get_pins -quiet $pin_name]
    if {[llength $pin] != 1} {
        lappend bare $pin_name
        continue
    }
    set net [sta::Pin_net $pin]
    if {$net ne "NULL" && [llength [sta::net_load_pins $net]] > 0} {
        lappend bare $pin_name
    }
}
close $annotation
if {[llength $bare] > 0} {
    error "drivers without parasitics: [join $bare {, }]"
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set clock_names {}
foreach clock [all_clocks] {
    lappend clock_names [get_name $clock]
}
set clock_names [lsort $clock_names]
if {$clock_names ne {clk_ref ring_clk ripple0 ripple1 ripple2 ripple3}} {
    error "clocks are {$clock_names}, not the reference, the ring and four ripple stages"
}

# Every register must sit on a clock, or its paths would drop out of the worst slack unseen.
set unclocked {}
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        lappend unclocked [get_full_name $pin]
    }
}
if {[llength $unclocked] > 0} {
    error "registers without a clock: [join $unclocked {, }]"
}

# reports
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded > setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded > hold.rpt
report_check_types -min_pulse_width -verbose > pulse_width.rpt
report_clock_properties > clocks.rpt

# worst slack over every path group
# A new search frees the path ends of the last one, so each slack is read before the next search.
proc worst_slack_ns {min_max} {
    set paths [find_timing_paths -path_delay $min_max -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        error "no constrained $min_max path"
    }
    return [format %.4f [get_property [lindex $paths 0] slack]]
}
set setup_slack [worst_slack_ns max]
set hold_slack [worst_slack_ns min]
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
