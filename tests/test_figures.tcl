# Sine and start-up figure tests

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass skip error} {*}$argv

set here [file dirname [file normalize [info script]]]
set sine_script [file join [file dirname $here] scripts sine_figures.tcl]
set startup_script [file join [file dirname $here] scripts startup_figures.tcl]
set cases [file join $here cases]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $base rutsine_figures_[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]
set vdd 1.2

# Shapes of en, as functions of time

proc en_step {rise t} {
    expr {$t < $rise ? 0.0 : $::vdd}
}

# High from rise until fall, the sine bench's enable and power-down
proc en_window {rise fall t} {
    expr {($t >= $rise && $t < $fall) ? $::vdd : 0.0}
}

# High at start, low at 10 us, high again at rise, then low from 1.19 ms
# to 1.195 ms, so that only the first rising edge gives the enable time.
proc en_pulse {rise t} {
    expr {($t < 10e-6 || ($t >= $rise && $t < 1.19e-3) || $t >= 1.195e-3) ? $::vdd : 0.0}
}

proc en_ramp {from to t} {
    expr {$::vdd * min(max(($t - $from) / ($to - $from), 0.0), 1.0)}
}

proc en_toggle {t} {
    expr {(($t >= 20e-6 && $t < 300e-6) || $t >= 700e-6) ? $::vdd : 0.0}
}

# Shapes of iout, as functions of time

# Sine of a peak and harmonic ratios {k ratio ...} on a 5 nA DC, from start
# on, under an envelope that is flat, rises to 1 or falls to 1 with tau.
proc tone {peak harmonics start envelope tau t} {
    set dc 5e-9
    if {$t < $start} {
        return $dc
    }
    set phase [expr {2.0 * $::pi * 1e4 * ($t - $start)}]
    set shape [expr {sin($phase)}]
    foreach {k ratio} $harmonics {
        set shape [expr {$shape + $ratio * sin($k * $phase)}]
    }
    switch $envelope {
        flat {set gain 1.0}
        rise {set gain [expr {1.0 - exp(-($t - $start) / $tau)}]}
        fall {set gain [expr {1.0 + exp(-($t - $start) / $tau)}]}
    }
    return [expr {$dc + $peak * $gain * $shape}]
}

# Sine from 20 us of 44 nA until 620 us and 40 nA after, so that the first
# two of the twelve half periods from 520 us to 1120 us are larger
proc stepped_tone {t} {
    set peak [expr {$t < 620e-6 ? 44e-9 : 40e-9}]
    return [tone $peak {} 20e-6 flat 0 $t]
}

# Full sine from 20 us to 300 us, off until 700 us, then a rise with tau 20 us
proc toggle_tone {t} {
    if {$t >= 20e-6 && $t < 300e-6} {
        return [tone 40e-9 {} 20e-6 flat 0 $t]
    }
    return [tone 40e-9 {} 700e-6 rise 20e-6 $t]
}

# A loud first run, off for 100 us, then a quieter run from the last edge
proc en_late {t} {
    expr {(($t >= 20e-6 && $t < 1.1e-3) || $t >= 1.2e-3) ? $::vdd : 0.0}
}

proc late_tone {t} {
    if {$t >= 20e-6 && $t < 1.1e-3} {
        return [tone 80e-9 {} 20e-6 flat 0 $t]
    }
    return [tone 40e-9 {} 1.2e-3 flat 0 $t]
}

# Trace writer and script runner

source [file join $here script_run.tcl]

proc write_trace {name args} {
    set options [dict merge {
        -duration 1.2e-3 -step 1e-7 -en {en_window 20e-6 1.15e-3}
        -iout {tone 40e-9 {} 0 flat 0} -ivdd -400e-9 -iiref 10e-9
    } $args]
    dict with options {}
    set path [file join $::scratch $name]
    set channel [open $path w]
    set count [expr {int(round(${-duration} / ${-step}))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * ${-step}}]
        puts $channel [format "% .8e % .8e % .8e % .8e % .8e % .8e % .8e % .8e" \
            $t [{*}${-en} $t] $t [{*}${-iout} $t] $t ${-ivdd} $t ${-iiref}]
    }
    close $channel
    return $path
}

proc sine {args} {
    dict get [run_script $::sine_script {*}$args] figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Peak of the half-period extrema of sin x plus harmonics, found densely
proc expected_peak {peak harmonics} {
    set high -1e9
    set low 1e9
    for {set m 0} {$m < 200000} {incr m} {
        set phase [expr {2.0 * $::pi * $m / 200000}]
        set shape [expr {sin($phase)}]
        foreach {k ratio} $harmonics {
            set shape [expr {$shape + $ratio * sin($k * $phase)}]
        }
        set high [expr {max($high, $shape)}]
        set low [expr {min($low, $shape)}]
    }
    expr {$peak * ($high - $low) / 2.0}
}

# Whole periods of a 10 kHz sine with rising crossings at multiples of
# 100 us, counted inside the enable window
proc expected_cycles {enable} {
    set from [expr {$enable + 300e-6}]
    set to [expr {$enable + 1.1e-3}]
    set count 0
    for {set k 0} {$k < 20} {incr k} {
        if {$k * 100e-6 >= $from && ($k + 1) * 100e-6 <= $to} {
            incr count
        }
    }
    return $count
}

# Pure sine

puts stderr "writing the pure sine trace"
set pure [sine [write_trace pure.dat]]

test sine-1.1 {frequency of a pure 10 kHz sine to 0.1%} {
    near [dict get $pure freq_khz] 10.0 0.01
} 1

test sine-1.2 {amplitude of a 40 nA sine on a 5 nA DC to 0.5%} {
    near [dict get $pure amp_na] 40.0 0.2
} 1

test sine-1.3 {power from 400 nA at vdd and 10 nA at iref to 0.5%} {
    near [dict get $pure power_uw] 0.492 0.00246
} 1

test sine-1.4 {THD of a pure sine below -80 dBc} {
    expr {[dict get $pure thd_dbc] < -80}
} 1

test sine-1.5 {whole periods between 300 us and 1.1 ms after enable} {
    expr {[dict get $pure cycles] == [expected_cycles 20e-6]}
} 1

test sine-1.6 {wake of a sine running before enable within one period} {
    set wake [dict get $pure wake_us]
    expr {$wake > 0 && $wake < 100}
} 1

test sine-1.7 {figures printed in order and nothing else on stdout} {
    set result [run_script $sine_script [file join $scratch pure.dat]]
    set names {}
    foreach line [split [string trim [dict get $result output]] \n] {
        regexp {^(\w+) = [-+0-9.eE]+$} $line -> name
        lappend names $name
    }
    set names
} {thd_dbc h2_dbc h3_dbc freq_khz amp_na wake_us power_uw cycles on_excursion off_excursion}

test sine-1.8 {window starts 500 us after the start of the record} {
    set figures [sine [write_trace stepped.dat -iout stepped_tone]]
    near [dict get $figures amp_na] [expr {(2 * 44.0 + 10 * 40.0) / 12}] 0.1
} 1

# Harmonic distortion

puts stderr "writing the distorted traces"
set mixed_harmonics {2 0.01 3 0.02}
set mixed [sine [write_trace mixed.dat -iout [list tone 40e-9 $mixed_harmonics 0 flat 0]]]
set flat_harmonics {3 0.05}
set flat_top [sine [write_trace flat_top.dat -iout [list tone 40e-9 $flat_harmonics 0 flat 0]]]
set peaked_harmonics {3 -0.05}
set peaked [sine [write_trace peaked.dat -iout [list tone 40e-9 $peaked_harmonics 0 flat 0]]]

test thd-2.1 {THD of 1% second and 2% third harmonic to 0.1 dB} {
    near [dict get $mixed thd_dbc] [expr {10 * log10(0.02**2 + 0.01**2)}] 0.1
} 1

test thd-2.2 {THD of a 5% third harmonic in either sign to 0.1 dB} {
    list [near [dict get $flat_top thd_dbc] [expr {20 * log10(0.05)}] 0.1] \
        [near [dict get $peaked thd_dbc] [expr {20 * log10(0.05)}] 0.1]
} {1 1}

test thd-2.3 {amplitude of a flattened sine against its computed peak} {
    set expected [expr {[expected_peak 40e-9 $flat_harmonics] * 1e9}]
    near [dict get $flat_top amp_na] $expected [expr {0.005 * $expected}]
} 1

test thd-2.4 {amplitude of a peaked sine against its computed peak} {
    set expected [expr {[expected_peak 40e-9 $peaked_harmonics] * 1e9}]
    near [dict get $peaked amp_na] $expected [expr {0.005 * $expected}]
} 1

test thd-2.5 {amplitude of unequal half periods against its computed peak} {
    set expected [expr {[expected_peak 40e-9 $mixed_harmonics] * 1e9}]
    near [dict get $mixed amp_na] $expected [expr {0.005 * $expected}]
} 1

set swapped_harmonics {2 0.02 3 0.01}
set swapped [sine [write_trace swapped.dat -iout [list tone 40e-9 $swapped_harmonics 0 flat 0]]]

test thd-2.6 {H2 and H3 of 1% second and 2% third harmonic to 0.1 dB} {
    list [near [dict get $mixed h2_dbc] [expr {20 * log10(0.01)}] 0.1] \
        [near [dict get $mixed h3_dbc] [expr {20 * log10(0.02)}] 0.1]
} {1 1}

test thd-2.7 {H2 and H3 of 2% second and 1% third harmonic to 0.1 dB} {
    list [near [dict get $swapped h2_dbc] [expr {20 * log10(0.02)}] 0.1] \
        [near [dict get $swapped h3_dbc] [expr {20 * log10(0.01)}] 0.1]
} {1 1}

# Wake

puts stderr "writing the wake traces"
set tau 50e-6
set rising_wake [sine [write_trace rise.dat -iout [list tone 40e-9 {} 20e-6 rise $tau]]]
set falling_wake [sine [write_trace fall.dat -iout [list tone 40e-9 {} 20e-6 fall $tau]]]
set early [sine [write_trace early.dat -en {en_pulse 20e-6} -iout [list tone 40e-9 {} 100e-6 rise $tau]]]
set late [sine [write_trace late.dat -en {en_pulse 60e-6} -iout [list tone 40e-9 {} 100e-6 rise $tau]]]

test wake-3.1 {wake of a rising envelope is tau ln 20 within a half period} {
    near [dict get $rising_wake wake_us] [expr {$tau * log(20) * 1e6}] 50
} 1

test wake-3.2 {wake of an envelope falling from above is tau ln 20 within a half period} {
    near [dict get $falling_wake wake_us] [expr {$tau * log(20) * 1e6}] 50
} 1

# Extrema of a 10 kHz sine starting at the enable edge lie at 25 us plus
# multiples of 50 us after it
proc expected_wake {envelope tau} {
    set wake {}
    for {set k 39} {$k >= 0} {incr k -1} {
        set time [expr {25e-6 + $k * 50e-6}]
        set ratio [expr {exp(-$time / $tau)}]
        set gain [expr {$envelope eq "rise" ? 1.0 - $ratio : 1.0 + $ratio}]
        if {abs($gain - 1.0) > 0.05} {
            break
        }
        set wake [expr {$time * 1e6}]
    }
    return $wake
}

test wake-3.3 {wake of a rising envelope at its first settled extremum} {
    near [dict get $rising_wake wake_us] [expected_wake rise $tau] 1
} 1

test wake-3.4 {wake of a falling envelope at its first settled extremum} {
    near [dict get $falling_wake wake_us] [expected_wake fall $tau] 1
} 1

test wake-3.5 {enable 40 us later shortens wake by 40 us} {
    near [expr {[dict get $early wake_us] - [dict get $late wake_us]}] 40 0.5
} 1

test wake-3.6 {wake counts from the rising enable edge} {
    near [dict get $early wake_us] [expr {(100e-6 + $tau * log(20) - 20e-6) * 1e6}] 50
} 1

# Rising envelope on a shape whose positive peaks are 24% below its negative
# ones (a second harmonic in cosine phase), as offset and mismatch leave them
proc lopsided_tone {tau t} {
    set start 20e-6
    if {$t < $start} {
        return 5e-9
    }
    set phase [expr {2.0 * $::pi * 1e4 * ($t - $start)}]
    set gain [expr {1.0 - exp(-($t - $start) / $tau)}]
    return [expr {5e-9 + 40e-9 * $gain * (sin($phase) + 0.12 * cos(2.0 * $phase))}]
}

set lopsided [sine [write_trace lopsided.dat -iout [list lopsided_tone $tau]]]

test wake-3.7 {unequal half periods settle each against their own final peak} {
    near [dict get $lopsided wake_us] [expected_wake rise $tau] 5
} 1

# Excursions at enable and power-down

# Flat 5 nA until 50 us, a 40 nA sine after, with a pulse of on_size from
# 22 us to 24 us and one of off_size from 1.15 ms to 1.1505 ms, where the
# sine crosses zero
proc kicked_tone {on_size off_size t} {
    set level [tone 40e-9 {} 50e-6 flat 0 $t]
    if {$t >= 22e-6 && $t < 24e-6} {
        set level [expr {$level + $on_size}]
    } elseif {$t >= 1.15e-3 && $t < 1.1505e-3} {
        set level [expr {$level + $off_size}]
    }
    return $level
}

puts stderr "writing the excursion traces"
set kicked [sine [write_trace kicked.dat -iout {kicked_tone 100e-9 -70e-9}]]
set kicked_back [sine [write_trace kicked_back.dat -iout {kicked_tone -70e-9 100e-9}]]

test excursion-3.8 {excursions of +100 nA at enable and -70 nA at power-down} {
    list [near [dict get $kicked on_excursion] 2.5 0.05] \
        [near [dict get $kicked off_excursion] 1.75 0.05]
} {1 1}

test excursion-3.9 {excursions of -70 nA at enable and +100 nA at power-down} {
    list [near [dict get $kicked_back on_excursion] 1.75 0.05] \
        [near [dict get $kicked_back off_excursion] 2.5 0.05]
} {1 1}

test excursion-3.10 {a clean sine gives excursions of one final peak} {
    list [near [dict get $pure on_excursion] 1.0 0.02] [near [dict get $pure off_excursion] 1.0 0.02]
} {1 1}

# Power-down edge

# 40 nA until 1 ms, where en falls, and 60 nA after
proc late_step_tone {t} {
    set peak [expr {$t < 1e-3 ? 40e-9 : 60e-9}]
    return [tone $peak {} 0 flat 0 $t]
}

set stepped_off [sine [write_trace stepped_off.dat -en {en_window 20e-6 1e-3} -iout late_step_tone]]

test window-3.11 {window ends at the power-down edge} {
    list [near [dict get $stepped_off amp_na] 40.0 0.2] \
        [near [dict get $stepped_off off_excursion] 1.5 0.03]
} {1 1}

# 40 nA sine that the IP cuts to -10 nA at 1.105 ms, 5 us into a half
# period and before en falls at 1.15 ms, so that a half period of about 17 nA
# ends before the edge
proc early_cut_tone {t} {
    if {$t >= 1.105e-3} {
        return -10e-9
    }
    return [tone 40e-9 {} 0 flat 0 $t]
}

set early_cut [sine [write_trace early_cut.dat -iout early_cut_tone]]

test window-3.12 {a half period cut short before the power-down edge leaves wake alone} {
    list [dict exists $early_cut wake_us] [expr {[dict get $early_cut wake_us] < 100.0}] \
        [near [dict get $early_cut amp_na] 40.0 0.2]
} {1 1 1}

# Supply current sign

puts stderr "writing the supply sign trace"
set reversed [sine [write_trace reversed.dat -ivdd 400e-9]]

test power-4.1 {vdd branch current of the wrong sign gives negative power} {
    near [dict get $reversed power_uw] [expr {(-400e-9 + 10e-9) * 1.2 * 1e6}] 0.00234
} 1

test power-4.2 {power scales with SIGNOFF_VDD} {
    set figures [sine -vdd 1.08 [file join $scratch pure.dat]]
    near [dict get $figures power_uw] [expr {410e-9 * 1.08 * 1e6}] 0.0022
} 1

# Start-up

puts stderr "writing the start-up traces"
set ramp [write_trace startup_ramp.dat -duration 1.6e-3 -step 2e-7 \
    -en {en_ramp 10e-6 510e-6} -iout [list tone 40e-9 {} 460e-6 rise $tau]]
set toggle [write_trace startup_toggle.dat -duration 1.6e-3 -step 2e-7 \
    -en en_toggle -iout toggle_tone]
set forward [run_script $startup_script [list $ramp $toggle]]
set backward [run_script $startup_script [list $toggle $ramp]]

test startup-5.1 {ramp case settles from the 90% point of the supply} {
    near [dict get $forward figures start_ramp_us] [expr {$tau * log(20) * 1e6}] 50
} 1

test startup-5.2 {toggle case settles from the last rising enable edge} {
    near [dict get $forward figures start_toggle_us] [expr {20e-6 * log(20) * 1e6}] 50
} 1

test startup-5.3 {start_us is the slower case in either order} {
    set slow [dict get $forward figures start_ramp_us]
    list [expr {$slow > [dict get $forward figures start_toggle_us]}] \
        [expr {[dict get $forward figures start_us] == $slow}] \
        [expr {[dict get $backward figures start_us] == $slow}]
} {1 1 1}

test startup-5.4 {one line a case after start_us} {
    lmap line [split [string trim [dict get $backward output]] \n] {lindex $line 0}
} {start_us start_toggle_us start_ramp_us}

test startup-5.5 {a bad case fails the whole run with no figure} {
    set result [run_script $startup_script [list $ramp [file join $cases garbled.dat]]]
    list [expr {[dict get $result code] != 0}] [dict get $result output] \
        [regexp {line 4} [dict get $result message]]
} {1 {} 1}

test startup-5.6 {the final amplitude comes from after the reference only} {
    set late [write_trace startup_late.dat -duration 1.8e-3 -step 2e-7 \
        -en en_late -iout late_tone]
    set result [run_script $startup_script [list $late]]
    # Settled from the first whole half period that the tracker takes
    list [dict get $result code] [near [dict get $result figures start_late_us] 75 30]
} {0 1}

# Bad input

proc fails {script pattern args} {
    set result [run_script $script {*}$args]
    list [expr {[dict get $result code] != 0}] [dict get $result output] \
        [regexp -- $pattern [dict get $result message]]
}

set pure_path [file join $scratch pure.dat]

test input-6.1 {missing file} {
    fails $sine_script {no such file} [file join $cases absent.dat]
} {1 {} 1}

test input-6.2 {empty file} {
    fails $sine_script {empty} [file join $cases empty.dat]
} {1 {} 1}

test input-6.3 {word in a number column} {
    fails $sine_script {line 4: "n/a" is not a number} [file join $cases garbled.dat]
} {1 {} 1}

test input-6.4 {line of 7 columns} {
    fails $sine_script {line 6: 7 columns} [file join $cases seven_columns.dat]
} {1 {} 1}

test input-6.5 {SIGNOFF_VDD missing} {
    fails $sine_script {SIGNOFF_VDD is not set} -vdd unset $pure_path
} {1 {} 1}

test input-6.6 {SIGNOFF_VDD not a number} {
    fails $sine_script {SIGNOFF_VDD is "1.2V"} -vdd 1.2V $pure_path
} {1 {} 1}

test input-6.7 {flat output with no crossings} {
    fails $sine_script {no zero crossings} [file join $cases flat.dat]
} {1 {} 1}

test input-6.8 {too few samples} {
    fails $sine_script {10 samples} [file join $cases short.dat]
} {1 {} 1}

test input-6.9 {time step not uniform} {
    fails $sine_script {line 51: time step} [file join $cases uneven.dat]
} {1 {} 1}

test input-6.10 {time going backwards} {
    fails $sine_script {line 41: time does not increase} [file join $cases backwards.dat]
} {1 {} 1}

test input-6.11 {enable never rising} {
    fails $sine_script {en never rises} [write_trace never.dat -step 1e-6 -en {en_step 2e-3}]
} {1 {} 1}

test input-6.12 {window without a whole period} {
    fails $sine_script {no whole period} [write_trace slow.dat -step 1e-6 \
        -iout {apply {t {expr {5e-9 + 40e-9 * sin(2.0 * $::pi * 1e3 * $t)}}}}]
} {1 {} 1}

test input-6.14 {enable never falling again} {
    fails $sine_script {en never falls} [write_trace no_power_down.dat -en {en_step 20e-6}]
} {1 {} 1}

test input-6.13 {output that never settles} {
    fails $sine_script {never settles} [write_trace growing.dat \
        -iout {apply {t {expr {40e-9 * (1.0 + 1e3 * $t) * sin(2.0 * $::pi * 1e4 * $t)}}}}]
} {1 {} 1}

file delete -force $scratch
cleanupTests
