# Ready pin figure tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set ready_script [file join [file dirname $here] scripts ready_figures.tcl]
set cases [file join $here cases]
source [file join $here script_run.tcl]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base rutsine_ready_[pid]]
file mkdir $scratch

# Logic levels of the traces, 0 V or the supply, as functions of time

# High from rise on, and low again from fall on
proc window {rise fall t} {
    expr {$t >= $rise && $t < $fall ? $::vdd : 0.0}
}

# High over each {rise fall} pair
proc windows {pairs t} {
    foreach {rise fall} $pairs {
        if {$t >= $rise && $t < $fall} {
            return $::vdd
        }
    }
    return 0.0
}

# A 10 kHz square wave whose rising edges fall at start, start + 100 us, ...
proc phase_from {start t} {
    if {$t < $start} {
        return 0.0
    }
    set within [expr {fmod($t - $start, 100e-6)}]
    expr {$within < 50e-6 ? $::vdd : 0.0}
}

proc write_trace {name args} {
    set options [dict merge {
        -duration 1.26e-3 -step 2e-7 -vdd 1.2
        -rdy {window 100e-6 1.2e-3} -phase {phase_from 120e-6}
        -ready {window 420.3e-6 1.2001e-3} -en {window 20e-6 1.2e-3}
    } $args]
    dict with options {}
    set ::vdd ${-vdd}
    set path [file join $::scratch $name]
    set channel [open $path w]
    set count [expr {int(round(${-duration} / ${-step}))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * ${-step}}]
        puts $channel [format "% .8e % .8e % .8e % .8e % .8e % .8e % .8e % .8e" \
            $t [{*}${-rdy} $t] $t [{*}${-phase} $t] $t [{*}${-ready} $t] $t [{*}${-en} $t]]
    }
    close $channel
    set ::vdd 1.2
    return $path
}

proc run {args} {
    run_script $::ready_script {*}$args
}

proc figures {args} {
    dict get [run {*}$args] figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set vdd 1.2
puts stderr "writing the ready traces"
set good [write_trace ready_good.dat]

# Normal operation

test ready-1.1 {ready at the fourth phase edge after bias-ready counts 4} {
    set result [figures [list $good]]
    list [dict get $result ready_edges] [near [dict get $result ready_low] 0 1e-6] \
        [near [dict get $result ready_high] 1 1e-6] [near [dict get $result ready_off] 0 1e-6]
} {4 1 1 1}

test ready-1.2 {ready one period early counts 3} {
    set early [write_trace ready_early.dat -ready {window 320.3e-6 1.2001e-3}]
    dict get [figures [list $early]] ready_edges
} 3

test ready-1.3 {ready one period late counts 5} {
    set late [write_trace ready_late.dat -ready {window 520.3e-6 1.2001e-3}]
    dict get [figures [list $late]] ready_edges
} 5

test ready-1.4 {ready before bias-ready counts 0 and reads high before it} {
    set before [write_trace ready_before.dat -ready {window 60e-6 1.2001e-3}]
    set result [figures [list $before]]
    list [dict get $result ready_edges] [near [dict get $result ready_low] 1 1e-6]
} {0 1}

test ready-1.5 {levels are shares of SIGNOFF_VDD} {
    set low_supply [write_trace ready_low_supply.dat -vdd 1.08]
    set result [figures -vdd 1.08 [list $low_supply]]
    list [dict get $result ready_edges] [near [dict get $result ready_high] 1 1e-6]
} {4 1}

# Power-down

test ready-2.1 {ready left high after power-down reads 1} {
    set stuck [write_trace ready_stuck.dat -ready {window 420.3e-6 2e-3}]
    near [dict get [figures [list $stuck]] ready_off] 1 1e-6
} 1

test ready-2.2 {ready high before enable reads 1} {
    set early_high [write_trace ready_early_high.dat -ready {windows {0 10e-6 420.3e-6 1.2001e-3}}]
    near [dict get [figures [list $early_high]] ready_off] 1 1e-6
} 1

test ready-2.3 {the worst power-down interval is taken in either order} {
    # ready half high in one interval and a quarter high in the other
    set first [write_trace ready_first.dat -en {windows {20e-6 500e-6 600e-6 1.2e-3}} \
        -rdy {windows {100e-6 500e-6 680e-6 1.2e-3}} -phase {phase_from 120e-6} \
        -ready {apply {t {
            if {$t >= 510e-6 && $t < 590e-6} { return 0.6 }
            if {$t >= 1.21e-3} { return 0.3 }
            if {($t >= 420.3e-6 && $t < 500.1e-6) || $t >= 1000.3e-6 && $t < 1.2001e-3} { return 1.2 }
            return 0.0
        }}}]
    set second [write_trace ready_second.dat -en {windows {20e-6 500e-6 600e-6 1.2e-3}} \
        -rdy {windows {100e-6 500e-6 680e-6 1.2e-3}} -phase {phase_from 120e-6} \
        -ready {apply {t {
            if {$t >= 510e-6 && $t < 590e-6} { return 0.3 }
            if {$t >= 1.21e-3} { return 0.6 }
            if {($t >= 420.3e-6 && $t < 500.1e-6) || $t >= 1000.3e-6 && $t < 1.2001e-3} { return 1.2 }
            return 0.0
        }}}]
    list [near [dict get [figures [list $first]] ready_off] 0.5 1e-6] \
        [near [dict get [figures [list $second]] ready_off] 0.5 1e-6]
} {1 1}

test ready-2.4 {counting starts again from the last enable} {
    # bias-ready again at 680 us, phase edges from 720 us, ready at the fourth
    set again [write_trace ready_again.dat -en {windows {20e-6 500e-6 600e-6 1.26e-3}} \
        -rdy {windows {100e-6 500e-6 680e-6 1.26e-3}} -phase {phase_from 120e-6} \
        -ready {windows {420.3e-6 500.1e-6 1020.3e-6 1.26e-3}}]
    set result [figures [list $again]]
    list [dict get $result ready_edges] [near [dict get $result ready_off] 0 1e-6]
} {4 1}

# Cases

test ready-3.1 {two files give one set of figures a case, in the files' order} {
    set ramp [write_trace ready_ramp.dat]
    set toggle [write_trace ready_toggle.dat -ready {window 320.3e-6 1.2001e-3}]
    set forward [run [list $ramp $toggle]]
    set backward [run [list $toggle $ramp]]
    list [dict get $forward figures ready_edges_ramp] [dict get $forward figures ready_edges_toggle] \
        [dict get $backward figures ready_edges_ramp] [dict get $backward figures ready_edges_toggle] \
        [lindex [split [string trim [dict get $backward output]] \n] 0]
} {4 3 4 3 {ready_edges_toggle = 3}}

# Bad input

proc fails {pattern args} {
    set result [run {*}$args]
    list [expr {[dict get $result code] != 0}] [dict get $result output] \
        [regexp -- $pattern [dict get $result message]]
}

test ready-4.1 {missing file} {
    fails {no such file} [list [file join $cases absent.dat]]
} {1 {} 1}

test ready-4.2 {word in a number column} {
    fails {line 4: "n/a" is not a number} [list [file join $cases garbled.dat]]
} {1 {} 1}

test ready-4.3 {ready never rising} {
    fails {ready never rises} [list [write_trace ready_never.dat -ready {window 2e-3 3e-3}]]
} {1 {} 1}

test ready-4.4 {bias-ready never rising} {
    fails {rdy never rises} [list [write_trace ready_no_bias.dat -rdy {window 2e-3 3e-3}]]
} {1 {} 1}

test ready-4.5 {one case given twice} {
    fails {given twice} [list $good $good]
} {1 {} 1}

file delete -force $scratch
cleanupTests
