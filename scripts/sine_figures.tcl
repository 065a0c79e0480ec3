#!/usr/bin/env tclsh
# Sine bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set window_start 500e-6
set cycles_from 300e-6
set cycles_to 1.1e-3

proc measure {path} {
    global window_start cycles_from cycles_to

    set vdd [waveform::supply]
    set data [waveform::load $path]
    waveform::progress sine_figures [format "read %d samples of %s at a %.4g us step" \
        [dict get $data count] $path [expr {[dict get $data step] * 1e6}]]

    # Find the enable edge and the window of whole periods
    set enable [waveform::edge $data en [expr {$vdd / 2}] first]
    set window [waveform::periods $data $window_start]
    waveform::progress sine_figures [format "enable at %.2f us, %d whole periods from %.2f us to %.2f us" \
        [expr {$enable * 1e6}] [dict get $window count] \
        [expr {[dict get $window first] * 1e6}] [expr {[dict get $window last] * 1e6}]]

    # Measure the output over the window
    set thd [waveform::distortion $data $window]
    set frequency [waveform::frequency $window]
    set amplitude [waveform::amplitude $data $window]

    # Measure wake and cycles from the enable edge
    set crossings [waveform::track $data $window $enable]
    set wake [waveform::settling $data $window $crossings $enable]
    set cycles [waveform::cycles $crossings \
        [expr {$enable + $cycles_from}] [expr {$enable + $cycles_to}]]

    # Count the reference current as drawn from vdd. The vdd branch current
    # is negative while the IP draws, because ngspice gives the current into
    # the source's positive node.
    set supply {}
    foreach ivdd [dict get $data ivdd] iiref [dict get $data iiref] {
        lappend supply [expr {(-$ivdd + $iiref) * $vdd}]
    }
    dict set data supply $supply
    set power [waveform::average $data supply [dict get $window first] [dict get $window last]]

    return [list \
        thd_dbc $thd \
        freq_khz [expr {$frequency / 1e3}] \
        amp_na [expr {$amplitude * 1e9}] \
        wake_us [expr {$wake * 1e6}] \
        power_uw [expr {$power * 1e6}] \
        cycles $cycles]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sine_figures.tcl FILE"
    exit 2
}
if {[catch {measure [lindex $argv 0]} figures]} {
    puts stderr "sine_figures: $figures"
    exit 1
}
waveform::report $figures
