#!/usr/bin/env tclsh
# Sine bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set window_start 500e-6
set cycles_from 300e-6
set cycles_to 1.1e-3
set enable_span 100e-6

proc measure {path} {
    global window_start cycles_from cycles_to enable_span

    set vdd [waveform::supply]
    set data [waveform::load $path]
    waveform::progress sine_figures [format "read %d samples of %s at a %.4g us step" \
        [dict get $data count] $path [expr {[dict get $data step] * 1e6}]]

    # Find the enable and power-down edges and the window of whole periods
    set enable [waveform::edge $data en [expr {$vdd / 2}] first]
    set disable [waveform::edge $data en [expr {$vdd / 2}] first $enable falls]
    set window [waveform::periods $data $window_start $disable]
    waveform::progress sine_figures [format "enable at %.2f us, power-down at %.2f us, %d whole periods from %.2f us to %.2f us" \
        [expr {$enable * 1e6}] [expr {$disable * 1e6}] [dict get $window count] \
        [expr {[dict get $window first] * 1e6}] [expr {[dict get $window last] * 1e6}]]

    # Measure the output over the window
    set distortion [waveform::distortion $data $window]
    set frequency [waveform::frequency $window]
    set amplitude [waveform::amplitude $data $window]

    # Measure wake and cycles from the enable edge to the window's end
    # The output can react to en falling before en reaches half the supply,
    # and the half period that this cuts short must not count as unsettled.
    set crossings [waveform::track $data $window $enable [dict get $window last]]
    set wake [waveform::settling $data $window $crossings $enable]
    set cycles [waveform::cycles $crossings \
        [expr {$enable + $cycles_from}] [expr {$enable + $cycles_to}]]

    # Compare the output's excursions at enable and at power-down with the
    # final peak
    set offset [dict get $window offset]
    set on [waveform::excursion $data $offset $enable [expr {$enable + $enable_span}]]
    set off [waveform::excursion $data $offset $disable [lindex [dict get $data t] end]]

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
        thd_dbc [dict get $distortion thd] \
        h2_dbc [dict get $distortion h2] \
        h3_dbc [dict get $distortion h3] \
        freq_khz [expr {$frequency / 1e3}] \
        amp_na [expr {$amplitude * 1e9}] \
        wake_us [expr {$wake * 1e6}] \
        power_uw [expr {$power * 1e6}] \
        cycles $cycles \
        on_excursion [expr {$on / $amplitude}] \
        off_excursion [expr {$off / $amplitude}]]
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
