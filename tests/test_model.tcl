# Model bench tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts waveform.tcl]
source [file join $root benches model lib.tcl]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base rutsine_model_[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]

# Write a wrdata record of en and iout(t) at a 0.2 us step up to stop
proc record {name stop shape} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    set count [expr {int(round($stop / 0.2e-6))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 0.2e-6}]
        set en [expr {$t < 20e-6 ? 0.0 : 1.2}]
        set iout [{*}$shape $t]
        puts $channel [format "%.9e %.6e %.9e %.6e %.9e %.6e %.9e %.6e" $t $en $t $iout $t -4e-7 $t 0.0]
    }
    close $channel
    return $path
}

# A tone of a peak, a frequency and an H3 ratio from 20 us on
proc tone_shape {peak frequency third t} {
    if {$t < 20e-6} {
        return 0.0
    }
    set phase [expr {2.0 * $::pi * $frequency * ($t - 20e-6)}]
    return [expr {$peak * (sin($phase) + $third * sin(3 * $phase)) + 1e-10}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Values from logs

test values-known {every name = number line is read, the last of a name wins} -body {
    set values [model::values [model::read_text [file join $cases model_transfer.log]]]
    list [dict get $values v_s_mv] [dict get $values i_u_na] [dict get $values out_gain] \
        [dict get $values dv_pos]
} -result {66.929570676 11.0 6.9380260123 0.03161646}

test values-garbled {a value that is no number and a name with spaces are not read} -body {
    set values [model::values [model::read_text [file join $cases model_transfer.log]]]
    list [dict exists $values f_out_khz] [dict exists $values x_pk] [dict exists $values garbled]
} -result {0 0 0}

test require-missing {a value that was not printed fails} -body {
    set values [model::values [model::read_text [file join $cases model_transfer.log]]]
    model::require $values {v_s_mv f_out_khz} transfer
} -returnCodes error -result {transfer: f_out_khz was not printed}

test require-known {required values come back by name} -body {
    set values [model::values [model::read_text [file join $cases model_transfer.log]]]
    model::require $values {out_gain v_s_mv} transfer
} -result {out_gain 6.9380260123 v_s_mv 66.929570676}

test failures-error {an error line voids a log} -body {
    model::failures [model::read_text [file join $cases model_failed.log]]
} -result {{Error: no such vector f_3db}}

test failures-timestep {a stopped transient voids a log} -body {
    llength [model::failures [model::read_text [file join $cases model_timestep.log]]]
} -result 2

test failures-measure {a failed measure voids a log} -body {
    model::failures [model::read_text [file join $cases model_measure.log]]
} -result {{meas tran tu2 when v(up)=0.6 rise=2 td=260u failed!}}

test failures-clean {a clean log has no failures} -body {
    model::failures [model::read_text [file join $cases model_transfer.log]]
} -result {}

# Decks

test cells-known {the netlist's subcircuits are listed in lower case} -body {
    model::cells [file join $cases model_cells.spice]
} -result {rutsine_osc rutsine_cmp}

test cells-empty {a netlist without subcircuits fails} -body {
    model::cells [file join $cases model_leaf.sp]
} -returnCodes error -match glob -result {*defines no subcircuit}

test cells-missing {a missing netlist fails} -body {
    model::cells [file join $cases model_nowhere.spice]
} -returnCodes error -match glob -result {*no such file}

test inline-known {includes are written out and the netlist's cells dropped in any case} -body {
    set text [model::inline [file join $cases model_top.sp] {rutsine_osc rutsine_cmp}]
    set lines {}
    foreach line [split $text "\n"] {
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set lines
} -result {{.subckt bench_keep a b} {R2 a b 2} {.ends bench_keep} {R4 leaf 0 4} {Vdd vdd 0 {vdd}}}

test inline-title {the top deck's title is dropped and an included file's first line kept} -body {
    set text [model::inline [file join $cases model_top.sp] {}]
    list [string match "*top deck of the inliner test*" $text] \
        [string match "*part of the inliner test*" $text] [string match "*R1 vdd vss 1*" $text]
} -result {0 1 1}

test inline-missing {a missing include fails} -body {
    model::inline [file join $cases model_missing.sp] {}
} -returnCodes error -match glob -result {*model_nowhere.sp: no such file}

test inline-open {a dropped subcircuit without .ends fails} -body {
    model::inline [file join $cases model_open.sp] {rutsine_osc}
} -returnCodes error -match glob -result {*rutsine_osc has no .ends}

test deck-known {a run deck has the title, header, netlist and parameters first} -body {
    set target [file join $scratch run.sp]
    model::deck [file join $cases model_top.sp] $target /h/header.spice \
        [file join $cases model_cells.spice] {c_t 3.5e-12 gain 6.9} "pre_osdi /m.osdi"
    lrange [split [model::read_text $target] "\n"] 0 6
} -match glob -result {{* top deck of the inliner test} .control {pre_osdi /m.osdi} .endc {.include /h/header.spice} {.include *model_cells.spice} {.param c_t=3.5e-12}}

test deck-title {a source without a title line fails} -body {
    set source [file join $scratch untitled.sp]
    model::write_text $source "R1 a 0 1\n"
    model::deck $source [file join $scratch run2.sp] /h [file join $cases model_cells.spice]
} -returnCodes error -match glob -result {*first line must be a title*}

# Tone figures

test tone-known {a 10 kHz tone of 40 nA with 3% H3 gives its figures} -body {
    set path [record tone.dat 900e-6 {tone_shape 40e-9 10e3 0.03}]
    set figures [model::tone $path 350e-6]
    list [near [dict get $figures freq_khz] 10.0 0.005] \
        [near [dict get $figures amp_na] 38.8 0.05] \
        [near [dict get $figures thd_dbc] [expr {20 * log10(0.03)}] 0.1] \
        [expr {[dict get $figures h2_dbc] < -80}]
} -result {1 1 1 1}

test tone-slow {an 8 kHz tone is told from a 16 kHz one} -body {
    set slow [model::tone [record slow.dat 900e-6 {tone_shape 40e-9 8e3 0.0}] 350e-6]
    set fast [model::tone [record fast.dat 900e-6 {tone_shape 20e-9 16e3 0.0}] 350e-6]
    list [near [dict get $slow freq_khz] 8.0 0.005] [near [dict get $fast freq_khz] 16.0 0.01] \
        [near [dict get $slow amp_na] 40.0 0.05] [near [dict get $fast amp_na] 20.0 0.05]
} -result {1 1 1 1}

test tone-short {a record with under three whole periods in its window fails} -body {
    model::tone [record short.dat 560e-6 {tone_shape 40e-9 10e3 0.0}] 350e-6
} -returnCodes error -match glob -result {*whole periods after 350.0 us, 3 needed}

test tone-garbled {a garbled record fails} -body {
    model::tone [file join $cases garbled.dat] 350e-6
} -returnCodes error -match glob -result {*is not a number*}

test tone-missing {a missing record fails} -body {
    model::tone [file join $scratch nowhere.dat] 350e-6
} -returnCodes error -match glob -result {*no such file}

# Comparison

test compare-high {a model 5% high in amplitude and frequency} -body {
    set result [model::compare {freq_khz 10.5 amp_na 42.0 thd_dbc -40.0} {freq_khz 10.0 amp_na 40.0 thd_dbc -35.0}]
    list [format %.4f [dict get $result amp_error_pct]] [format %.4f [dict get $result freq_error_pct]] \
        [format %.4f [dict get $result thd_diff_db]]
} -result {5.0000 5.0000 -5.0000}

test compare-low {a model 5% low gives the same amplitude error and a negative frequency error} -body {
    set result [model::compare {freq_khz 9.5 amp_na 38.0 thd_dbc -30.0} {freq_khz 10.0 amp_na 40.0 thd_dbc -35.0}]
    list [format %.4f [dict get $result amp_error_pct]] [format %.4f [dict get $result freq_error_pct]] \
        [format %.4f [dict get $result thd_diff_db]]
} -result {5.0000 -5.0000 5.0000}

test compare-double {a model twice the transistors' amplitude is 100% off} -body {
    format %.4f [dict get [model::compare {freq_khz 10 amp_na 80 thd_dbc -40} {freq_khz 10 amp_na 40 thd_dbc -40}] amp_error_pct]
} -result 100.0000

test compare-missing {a figure missing on either side fails} -body {
    list [catch {model::compare {freq_khz 10 thd_dbc -40} {freq_khz 10 amp_na 40 thd_dbc -40}} one] \
        [catch {model::compare {freq_khz 10 amp_na 40 thd_dbc -40} {freq_khz 10 amp_na 40}} two] $one $two
} -result {1 1 {the model figures hold no amp_na} {the circuit figures hold no thd_dbc}}

test compare-dead {transistors without a tone fail} -body {
    model::compare {freq_khz 10 amp_na 40 thd_dbc -40} {freq_khz 10 amp_na 0 thd_dbc -40}
} -returnCodes error -result {the transistor figures give no tone}

# Sweep table

test point-known {a point gives its supply, temperature and figures} -body {
    model::point [file join $cases model_point]
} -result {vdd 1.2 temp 52.5 freq_khz 9.1234 amp_na 37.5 thd_dbc -38.25}

test point-short {a point without its amplitude fails} -body {
    model::point [file join $cases model_point_short]
} -returnCodes error -match glob -result {*amp_na was not printed}

test point-bare {a point whose header has no temperature fails} -body {
    model::point [file join $cases model_point_bare]
} -returnCodes error -match glob -result {*no .temp line}

test sweep-known {the table has its header and one line a point, in order} -body {
    model::sweep_table [list [file join $cases model_point] [file join $cases model_point]]
} -result "vdd,temp,freq_khz,amp_na,thd_dbc\n1.2,52.5,9.1234,37.5,-38.25\n1.2,52.5,9.1234,37.5,-38.25\n"

test sweep-empty {a sweep without points fails} -body {
    model::sweep_table {}
} -returnCodes error -result {the sweep has no points}

# Bench

test bench-unset {the bench fails with a message outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $root benches model.tcl] 2>@1} output]
    array set ::env $saved
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test bench-netlist {the bench fails when signoff's netlist is missing} -body {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $scratch SIGNOFF_HEADER [file join $scratch header.spice] \
        SIGNOFF_NETLIST [file join $scratch nowhere.spice] SIGNOFF_CORNER tt SIGNOFF_VDD 1.2]
    set status [catch {exec [info nameofexecutable] [file join $root benches model.tcl] 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    list $status [string match "*nowhere.spice: no such file*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
