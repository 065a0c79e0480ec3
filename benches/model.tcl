#!/usr/bin/env tclsh
# Model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts waveform.tcl]
source [file join $root benches model lib.tcl]

# Circuit and model records, and the windows of whole periods in them
set circuit_start 350e-6
set model_start 400e-6

proc main {argv} {
    global root circuit_start model_start

    # Check signoff's settings and files and the compiled model
    set model_only [expr {"--model-only" in $argv}]
    set folder [model::setting SIGNOFF_DIR]
    set header [model::setting SIGNOFF_HEADER]
    set netlist [model::setting SIGNOFF_NETLIST]
    set corner [model::setting SIGNOFF_CORNER]
    waveform::supply
    model::cells $netlist
    set osdi [file join $root build model rutsine.osdi]
    if {![file isfile $osdi]} {
        error "$osdi is missing, make model compiles it"
    }
    set decks [file join $root benches model]
    model::progress "corner $corner, runs in $folder"

    # Characterise the blocks at this corner
    set text [model::simulate [model::deck [file join $decks transfer.sp] \
        [file join $folder transfer.sp] $header $netlist]]
    set transfer [model::require [model::values $text] \
        {v_s_mv v_os_mv i_u_na out_gain f_well_khz f_out_khz gm_lo_ns gm_hi_ns gm_dc_lo_ns gm_dc_hi_ns
            i_rise_na i_fall_na} transfer]
    set text [model::simulate [model::deck [file join $decks loop.sp] \
        [file join $folder loop.sp] $header $netlist]]
    set loop [model::require [model::values $text] \
        {x_static x_hi x_lo v_hi_mv v_lo_mv td_us rise_mv_us fall_mv_us t_ready_us loop_khz} loop]

    # Check that every block figure but the offset is positive
    dict for {name value} [dict merge $transfer $loop] {
        if {$name ne "v_os_mv" && $value <= 0} {
            error "block figure $name is $value, it must be positive"
        }
    }

    # Check the charge against the discharge current, which the oscillator
    # takes from one device
    set ratio [expr {[dict get $transfer i_rise_na] / [dict get $transfer i_fall_na]}]
    if {abs($ratio - 1) > 0.1} {
        error [format "the charge current is %.3g of the discharge current, the oscillator's operating point is wrong" $ratio]
    }

    # Check each AC run against the DC sweep, whose slopes must agree
    foreach side {lo hi} {
        set ratio [expr {[dict get $transfer gm_${side}_ns] / [dict get $transfer gm_dc_${side}_ns]}]
        if {abs($ratio - 1) > 0.1} {
            error [format "the core's AC gain on the %s side is %.3g of its DC slope, so the lags are not read" \
                $side $ratio]
        }
    }

    # Take the model's parameters from the block figures
    # The capacitance is the charge over the swing of vtri - vmid on both
    # ramps, because vmid moves with vtri and shortens the swing. The
    # thresholds are the turning points of vtri - vmid in the gain cell's DC
    # terms, because x lags vtri at the turn and the ramp still runs on for
    # a microsecond after the comparator's edge.
    dict with transfer {}
    dict with loop {}
    set c_t [expr {($i_rise_na + $i_fall_na) * 1e-9 / (($rise_mv_us + $fall_mv_us) * 1e3)}]
    set threshold_hi [expr {tanh(($v_hi_mv - $v_os_mv) / $v_s_mv)}]
    set threshold_lo [expr {tanh(($v_lo_mv + $v_os_mv) / $v_s_mv)}]
    set parameters [list \
        c_t [format %.6g $c_t] \
        i_rise [format %.6g [expr {$i_rise_na * 1e-9}]] \
        i_fall [format %.6g [expr {$i_fall_na * 1e-9}]] \
        v_s [format %.6g [expr {$v_s_mv * 1e-3}]] \
        v_os [format %.6g [expr {$v_os_mv * 1e-3}]] \
        x_hi [format %.6g $threshold_hi] \
        x_lo [format %.6g $threshold_lo] \
        i_u [format %.6g [expr {$i_u_na * 1e-9}]] \
        gain [format %.6g $out_gain] \
        tau_well [format %.6g [expr {1.0 / (2 * acos(-1) * $f_well_khz * 1e3)}]] \
        tau_out [format %.6g [expr {1.0 / (2 * acos(-1) * $f_out_khz * 1e3)}]] \
        t_ready [format %.6g [expr {$t_ready_us * 1e-6}]]]
    model::progress "parameters $parameters"

    # Run the model
    set text [model::simulate [model::deck [file join $decks model.sp] \
        [file join $folder model.sp] $header $netlist $parameters "pre_osdi $osdi"]]
    set model [model::tone [file join $folder model.dat] $model_start]
    model::progress [format "model: %.4g kHz, %.4g nA, THD %.4g dBc over %d periods" \
        [dict get $model freq_khz] [dict get $model amp_na] [dict get $model thd_dbc] [dict get $model periods]]

    set figures [list \
        freq_khz [dict get $model freq_khz] \
        amp_na [dict get $model amp_na] \
        thd_dbc [dict get $model thd_dbc] \
        h2_dbc [dict get $model h2_dbc] \
        h3_dbc [dict get $model h3_dbc]]

    # Run the transistors and compare
    if {!$model_only} {
        model::simulate [model::deck [file join $decks circuit.sp] \
            [file join $folder circuit.sp] $header $netlist]
        set circuit [model::tone [file join $folder circuit.dat] $circuit_start]
        model::progress [format "transistors: %.4g kHz, %.4g nA, THD %.4g dBc over %d periods" \
            [dict get $circuit freq_khz] [dict get $circuit amp_na] [dict get $circuit thd_dbc] \
            [dict get $circuit periods]]
        lappend figures {*}[model::compare $model $circuit]
        foreach name {freq_khz amp_na thd_dbc h2_dbc h3_dbc} {
            lappend figures circuit_$name [dict get $circuit $name]
        }
    }

    # Print the block figures beside the model's
    foreach name {x_static x_hi x_lo v_hi_mv v_lo_mv td_us rise_mv_us fall_mv_us t_ready_us loop_khz
            v_s_mv v_os_mv i_u_na out_gain f_well_khz f_out_khz gm_lo_ns gm_hi_ns gm_dc_lo_ns gm_dc_hi_ns
            i_rise_na i_fall_na} {
        lappend figures $name [set $name]
    }
    lappend figures c_t_pf [expr {$c_t * 1e12}] threshold_hi $threshold_hi threshold_lo $threshold_lo
    waveform::report $figures
}

if {[catch {main $argv} message]} {
    puts stderr "model: $message"
    exit 1
}
