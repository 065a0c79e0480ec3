# Control logic script tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set cases [file join $here cases]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base rutsine_ctrl_[pid]]
file mkdir $scratch

# The scripts run their main only when called as scripts
source [file join $project flow ctrl.tcl]
source [file join $project benches ctrl_reset.tcl]
source [file join $project benches ctrl_bench.tcl]
source [file join $project scripts ctrl_netlist.tcl]

set names {setup_slack_ns hold_slack_ns slew_violations capacitance_violations
    fanout_violations antenna_violations}

# Timing log lines of one corner
proc corner_text {corner setup hold {violations {0 0 0 0}}} {
    lassign $violations slew capacitance fanout antenna
    return [join [list \
        "some report line" \
        "corner $corner setup_slack_ns $setup" \
        "corner $corner hold_slack_ns $hold" \
        "corner $corner slew_violations $slew" \
        "corner $corner capacitance_violations $capacitance" \
        "corner $corner fanout_violations $fanout" \
        "\[INFO ANT-0002\] Found $antenna net violations." \
        "corner $corner antenna_violations $antenna"] \n]
}

proc worst {text} {
    worst_figures [corner_figures $text] {slow fast} $::names
}

# Flow figures

test flow-1.1 {worst setup at the slow corner, hold at the fast one} -body {
    worst "[corner_text slow 10.5 0.30]\n[corner_text fast 20.0 0.12]"
} -result {10.5 0.12 0}

test flow-1.2 {the same figures with the corners the other way round} -body {
    worst "[corner_text slow 20.0 0.12]\n[corner_text fast 10.5 0.30]"
} -result {10.5 0.12 0}

test flow-1.3 {a negative slack keeps its sign} -body {
    worst "[corner_text slow -0.5 0.2]\n[corner_text fast 3 -0.25]"
} -result {-0.5 -0.25 0}

test flow-1.4 {violations add up over both corners} -body {
    lindex [worst "[corner_text slow 1 1 {1 0 2 0}]\n[corner_text fast 1 1 {0 3 0 1}]"] 2
} -result 7

test flow-1.5 {a corner without figures fails} -body {
    worst [corner_text slow 1 1]
} -returnCodes error -result {missing setup_slack_ns at corner fast}

test flow-1.6 {a garbled slack fails} -body {
    worst "[corner_text slow abc 1]\n[corner_text fast 1 1]"
} -returnCodes error -match glob -result {unreadable figure*}

test flow-1.7 {a fractional violation count fails} -body {
    worst "[corner_text slow 1 1 {0.5 0 0 0}]\n[corner_text fast 1 1]"
} -returnCodes error -match glob -result {bad count slew_violations*}

test flow-2.1 {a stage metric is read} -body {
    metric [file join $cases ctrl_route.json] detailedroute__route__drc_errors
} -result 3

test flow-2.2 {a missing metric fails} -body {
    metric [file join $cases ctrl_route.json] detailedroute__none
} -returnCodes error -match glob -result {missing metric*}

test flow-2.3 {a missing metrics file fails} -body {
    metric [file join $cases no_such.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {missing metrics file*}

test flow-2.4 {a garbled metrics file fails} -body {
    metric [file join $cases ctrl_route_garbled.json] detailedroute__route__drc_errors
} -returnCodes error -match glob -result *

# Reset test

set finished "\$finish called at 2172000000 (1ps)"

test reset-1.1 {the count is read} -body {
    unknown_count "first wake-up\nunknown_outputs: 2\n$finished"
} -result 2

test reset-1.2 {a missing count fails} -body {
    unknown_count "first wake-up\n$finished"
} -returnCodes error -match glob -result {no single*}

test reset-1.3 {a run that did not finish fails} -body {
    unknown_count "unknown_outputs: 0"
} -returnCodes error -result {the testbench did not finish}

test reset-1.4 {two counts fail} -body {
    unknown_count "unknown_outputs: 0\nunknown_outputs: 0\n$finished"
} -returnCodes error -match glob -result {no single*}

test reset-1.5 {a garbled count fails} -body {
    unknown_count "unknown_outputs: x\n$finished"
} -returnCodes error -match glob -result {unreadable*}

test reset-2.1 {the RTL passes the reset test} -body {
    run_view rtl [list [file join $project rtl sine_ctrl.sv]] $scratch
} -result 0 -match glob -output *

test reset-2.2 {a counter without its clear shows unknown outputs} -body {
    expr {[run_view no_reset [list [file join $cases ctrl_no_reset.sv]] $scratch] > 0}
} -result 1 -match glob -output *

test reset-2.3 {a missing source fails} -body {
    run_view missing [list [file join $cases no_such.sv]] $scratch
} -returnCodes error -match glob -result {missing: missing*}

# Self-checking bench output

test bench-1.1 {the checker's count is read through ngspice's progress output} -body {
    failure_count " Reference value :  2.49e-03ctrl bench: 42 checks, 3 failures\n Reference value :  2.99e-03"
} -result 3

test bench-1.2 {a run that stepped back in time fails} -body {
    failure_count "Error: time reversal (1->0.9) in Icarus Shim VPI!\nctrl bench: 42 checks, 0 failures"
} -returnCodes error -match glob -result {ngspice stepped back*}

test bench-1.3 {a missing summary fails} -body {
    failure_count "ctrl bench: last wake-up"
} -returnCodes error -match glob -result {no single*}

test bench-1.4 {a checker that made no check fails} -body {
    failure_count "ctrl bench: 0 checks, 0 failures"
} -returnCodes error -result {the checker made no check}

test bench-1.5 {the checker's lines are split from ngspice's progress} -body {
    checker_lines " Reference value :  1.2e-03ctrl bench: second wake-up\n Reference value :  1.5e-03ctrl check failed at 2.0 us: x"
} -result {{ctrl bench: second wake-up} {ctrl check failed at 2.0 us: x}}

# Transistor netlist

set kit_cells [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] : ""}]

# Run the kit's tests even without the kit, so that they fail and are not skipped
testConstraint kit [expr {$kit_cells ne "" && [file exists $kit_cells]}]
if {![testConstraint kit]} {
    puts "the kit's cells are missing, so the kit tests fail"
    testConstraint kit 1
}

test netlist-1.1 {routed Verilog with escaped names is read} -body {
    set instances [read_verilog [file join $cases ctrl_routed.v]]
    list [llength $instances] [lindex $instances 0 0] [lindex $instances 0 2]
} -result {3 sg13g2_dfrbpq_1 {RESET_B bias_ready D tie Q {\count[0]} CLK phase}}

test netlist-1.2 {wire loads are read in fF from a SPEF in pF} -body {
    set loads [read_spef [file join $cases ctrl_routed.spef]]
    list [dict get $loads count\[0\]] [dict get $loads ready]
} -result {2.0 3.0}

test netlist-1.3 {a device without ps fails} -body {
    check_cell no_areas [lindex [dict get [read_cells [file join $cases ctrl_bad_cells.spice]] no_areas] 1]
} -returnCodes error -match glob -result {cell no_areas: device without ps*}

test netlist-1.4 {an element that is not a kit device fails} -body {
    check_cell ideal_part [lindex [dict get [read_cells [file join $cases ctrl_bad_cells.spice]] ideal_part] 1]
} -returnCodes error -match glob -result {cell ideal_part: not a kit device*}

test netlist-1.5 {a multiplier other than 1 fails} -body {
    check_cell multiplied [lindex [dict get [read_cells [file join $cases ctrl_bad_cells.spice]] multiplied] 1]
} -returnCodes error -match glob -result {cell multiplied: multiplier m=2*}

test netlist-2.1 {the subcircuit is written from the kit's cells} -constraints kit -body {
    set out [file join $scratch sine_ctrl.spice]
    set counts [write_netlist [file join $cases ctrl_routed.v] [file join $cases ctrl_routed.spef] $kit_cells $out]
    set channel [open $out]
    set text [read $channel]
    close $channel
    list $counts \
        [regexp -line {^\.subckt sine_ctrl vlogic vss phase bias_ready ready$} $text] \
        [regexp -line {^X_count_0___DFF_PN0_ n_count_0_ phase n_tie bias_ready vlogic vss sg13g2_dfrbpq_1$} $text] \
        [regexp -line {^XCw\d+ n_count_0_ vss cparasitic c=2.000f$} $text] \
        [regexp {\sm=1} $text]
} -result {{3 3 0 5} 1 1 1 0}

test netlist-2.2 {a port that reaches no cell fails} -constraints kit -body {
    set verilog [file join $scratch no_phase.v]
    set channel [open [file join $cases ctrl_routed.v]]
    set text [string map {.CLK(phase) .CLK(bias_ready)} [read $channel]]
    close $channel
    set channel [open $verilog w]
    puts $channel $text
    close $channel
    write_netlist $verilog [file join $cases ctrl_routed.spef] $kit_cells [file join $scratch no_phase.spice]
} -returnCodes error -result {port phase reaches no cell}


cleanupTests
file delete -force $scratch
