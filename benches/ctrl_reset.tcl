#!/usr/bin/env tclsh
# sine_ctrl reset test

set root [file dirname [file dirname [file normalize [info script]]]]

# Read the count of unknown samples from the testbench's output
proc unknown_count {text} {
    if {![regexp {\$finish called} $text]} {
        error "the testbench did not finish"
    }
    set counts [regexp -all -inline -line {^unknown_outputs: (\S+)$} $text]
    if {[llength $counts] != 2} {
        error "no single unknown_outputs line in the testbench output"
    }
    set count [lindex $counts 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "unreadable unknown_outputs: $count"
    }
    return $count
}

# Copy the kit's cell models without their specify blocks, because Icarus
# stops on their edge-sensitive ifnone paths. The timing checks' delayed
# nets are then tied to their pins.
proc cell_models {work} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set channel [open [file join $kit sg13g2_stdcell.v]]
    set text [read $channel]
    close $channel
    regsub -all {\n[ \t]*?specify.*?endspecify} $text "\n" text
    regsub -all {delayed_(\w+)} $text {\1} text
    set copy [file join $work sg13g2_stdcell_untimed.v]
    set channel [open $copy w]
    puts $channel $text
    close $channel
    return [list $copy [file join $kit sg13g2_udp.v]]
}

# Build and run the testbench around one view, and return its count
proc run_view {name sources work} {
    global root
    foreach file $sources {
        if {![file exists $file]} {
            error "$name: missing $file"
        }
    }
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $root benches ctrl_reset_tb.sv] {*}$sources 2>@1} message]} {
        error "$name: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} text]} {
        error "$name: vvp failed: $text"
    }
    puts $text
    set count [unknown_count $text]
    puts "$name: $count unknown samples"
    return $count
}

proc main {argv} {
    global root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build ctrl reset]}]
    file mkdir $work

    # the RTL, then the routed netlist on the kit's cell models
    set routed [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build ctrl 6_final.v]}]
    puts "reset test: RTL"
    set total [run_view rtl [list [file join $root rtl sine_ctrl.sv]] $work]
    puts "reset test: routed netlist [file tail $routed]"
    if {![file exists $routed]} {
        error "missing routed netlist $routed (make ctrl)"
    }
    incr total [run_view gates [list $routed {*}[cell_models $work]] $work]
    puts "unknown_outputs = $total"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "ctrl reset: $message"
        exit 1
    }
}
