#!/usr/bin/env tclsh
# Start-up bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set ramp_level 0.9
set final_share 0.4

proc start_time {name path vdd} {
    global ramp_level final_share

    set data [waveform::load $path]

    # Take the supply ramp for the ramp case, the last enable edge otherwise
    if {$name eq "ramp"} {
        set reference [waveform::edge $data en [expr {$ramp_level * $vdd}] first]
    } else {
        set reference [waveform::edge $data en [expr {$vdd / 2}] last]
    }

    # Settle against the amplitude of the last part of the record after the
    # reference, so that an earlier run or the start-up itself stays out of it
    set t [dict get $data t]
    set start [expr {[lindex $t end] - $final_share * ([lindex $t end] - $reference)}]
    set window [waveform::periods $data $start]
    set amplitude [waveform::amplitude $data $window]
    set crossings [waveform::track $data $window $reference]
    set time [waveform::settling $data $window $crossings $reference]

    waveform::progress startup_figures [format "%s: reference at %.2f us, %.4g nA final, start after %.2f us" \
        $name [expr {$reference * 1e6}] [expr {$amplitude * 1e9}] [expr {$time * 1e6}]]
    return $time
}

proc measure {paths} {
    set vdd [waveform::supply]
    set worst {}
    set cases {}
    foreach path $paths {
        set name [waveform::case_name $path startup_]
        if {[dict exists $cases $name]} {
            error "$path: case $name is given twice"
        }
        set time [start_time $name $path $vdd]
        dict set cases $name $time
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }

    set figures [list start_us [expr {$worst * 1e6}]]
    dict for {name time} $cases {
        lappend figures start_${name}_us [expr {$time * 1e6}]
    }
    return $figures
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh startup_figures.tcl FILE \[FILE ...\]"
    exit 2
}
if {[catch {measure $argv} figures]} {
    puts stderr "startup_figures: $figures"
    exit 1
}
waveform::report $figures
