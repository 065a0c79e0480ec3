# Bench waveform measurements

namespace eval waveform {
    variable min_samples 64
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # A timestep may be off by this share of the nominal step, which covers
    # the digits that wrdata prints.
    variable step_tolerance 0.05

    # Crossings need the output to pass this share of its half swing on both
    # sides, with a floor so that solver noise on a dead output is never read
    # as a sine.
    variable hysteresis_share 0.1
    variable hysteresis_floor 1e-12

    variable harmonics 10
    variable settle_band 0.05
}

proc waveform::progress {script message} {
    puts stderr "$script: $message"
}

proc waveform::report {figures} {
    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts "$name = [format %.6g $value]"
        }
    }
}

proc waveform::supply {} {
    variable number

    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set, it must give the supply voltage in volts"
    }
    set vdd [string trim $::env(SIGNOFF_VDD)]
    if {![regexp $number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is \"$vdd\", which is not a positive voltage"
    }
    return [expr {double($vdd)}]
}

proc waveform::load {path {names {en iout ivdd iiref}}} {
    variable min_samples
    variable number
    variable step_tolerance

    set columns [expr {2 * [llength $names]}]
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read ($channel)"
    }

    # Parse the wrdata columns, a time and a value for each name
    set t {}
    foreach name $names {
        set column($name) {}
    }
    set times {}
    set lines {}
    set line_number 0
    try {
        while {[gets $channel line] >= 0} {
            incr line_number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $columns} {
                error "$path line $line_number: [llength $fields] columns, $columns expected"
            }
            foreach field $fields {
                if {![regexp $number $field]} {
                    error "$path line $line_number: \"$field\" is not a number"
                }
            }
            lappend t [expr {double([lindex $fields 0])}]
            set others {}
            foreach name $names {time value} $fields {
                lappend column($name) [expr {double($value)}]
                lappend others $time
            }
            lappend times [lrange $others 1 end]
            lappend lines $line_number
        }
    } finally {
        close $channel
    }

    # Check the sample count
    set count [llength $t]
    if {$line_number == 0} {
        error "$path: the file is empty"
    }
    if {$count == 0} {
        error "$path: the file holds no data lines"
    }
    if {$count < $min_samples} {
        error "$path: $count samples, at least $min_samples are needed"
    }

    # Check the time columns
    set step [expr {([lindex $t end] - [lindex $t 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "$path: time does not increase"
    }
    for {set i 0} {$i < $count} {incr i} {
        set time [lindex $t $i]
        foreach other [lindex $times $i] {
            if {abs($other - $time) > $step_tolerance * $step} {
                error "$path line [lindex $lines $i]: the time columns disagree"
            }
        }
        if {$i == 0} {
            continue
        }
        set delta [expr {$time - [lindex $t [expr {$i - 1}]]}]
        if {$delta <= 0} {
            error "$path line [lindex $lines $i]: time does not increase"
        }
        if {abs($delta - $step) > $step_tolerance * $step} {
            error [format "%s line %d: time step of %.4g us against %.4g us, the data must be linearized" \
                $path [lindex $lines $i] [expr {$delta * 1e6}] [expr {$step * 1e6}]]
        }
    }

    set data [dict create path $path t $t step $step count $count]
    foreach name $names {
        dict set data $name $column($name)
    }
    return $data
}

# Index i of the sample with t(i) <= time < t(i+1), kept inside the record
proc waveform::locate {data time} {
    set t [dict get $data t]
    set last [expr {[dict get $data count] - 2}]
    set i [expr {int(floor(($time - [lindex $t 0]) / [dict get $data step]))}]
    if {$i < 0} {
        set i 0
    } elseif {$i > $last} {
        set i $last
    }
    while {$i > 0 && [lindex $t $i] > $time} {
        incr i -1
    }
    while {$i < $last && [lindex $t [expr {$i + 1}]] <= $time} {
        incr i
    }
    return $i
}

proc waveform::value {data column time} {
    set t [dict get $data t]
    set y [dict get $data $column]
    set i [locate $data $time]
    set t0 [lindex $t $i]
    set t1 [lindex $t [expr {$i + 1}]]
    set y0 [lindex $y $i]
    set y1 [lindex $y [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time average of a column over [from, to], trapezoidal on the linear samples
proc waveform::average {data column from to} {
    set t [dict get $data t]
    set y [dict get $data $column]
    set begin [expr {[locate $data $from] + 1}]
    set end [locate $data $to]

    set previous_time $from
    set previous [value $data $column $from]
    set area 0.0
    for {set i $begin} {$i <= $end} {incr i} {
        set time [lindex $t $i]
        set sample [lindex $y $i]
        set area [expr {$area + 0.5 * ($sample + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $sample
    }
    set sample [value $data $column $to]
    set area [expr {$area + 0.5 * ($sample + $previous) * ($to - $previous_time)}]
    return [expr {$area / ($to - $from)}]
}

# Every time a column rises through a level, from time after on, or falls
# through it with direction falls
proc waveform::edges {data column level {after {}} {direction rises}} {
    set t [dict get $data t]
    set y [dict get $data $column]
    set sense [expr {$direction eq "falls" ? -1.0 : 1.0}]
    set found {}
    for {set i 1} {$i < [dict get $data count]} {incr i} {
        if {$after ne "" && [lindex $t $i] <= $after} {
            continue
        }
        set y0 [lindex $y [expr {$i - 1}]]
        set y1 [lindex $y $i]
        if {$sense * $y0 < $sense * $level && $sense * $y1 >= $sense * $level} {
            set t0 [lindex $t [expr {$i - 1}]]
            lappend found [expr {$t0 + ($level - $y0) * ([lindex $t $i] - $t0) / ($y1 - $y0)}]
        }
    }
    return $found
}

# Time where a column first or last rises through a level, from time after
# on, or falls through it with direction falls
proc waveform::edge {data column level which {after {}} {direction rises}} {
    set found [edges $data $column $level $after $direction]
    if {[llength $found] == 0} {
        error [format "%s: %s never %s through %.4g V" [dict get $data path] $column $direction $level]
    }
    return [lindex $found [expr {$which eq "first" ? 0 : "end"}]]
}

# Name of a case from its record's file, less a prefix such as startup_
proc waveform::case_name {path prefix} {
    set name [file rootname [file tail $path]]
    regsub "^$prefix" $name {} name
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$path: \"$name\" cannot name a figure"
    }
    return $name
}

# Alternating crossings of iout through offset from time start on, each
# {time direction}, with +1 for rising. The time is the linear zero
# crossing, the hysteresis only decides which crossings count.
proc waveform::crossings {data offset hysteresis start} {
    set t [dict get $data t]
    set y [dict get $data iout]
    set count [dict get $data count]
    set i [locate $data $start]
    if {[lindex $t $i] < $start} {
        incr i
    }

    set previous_time [lindex $t $i]
    set previous [expr {[lindex $y $i] - $offset}]
    set state [expr {$previous > $hysteresis ? 1 : ($previous < -$hysteresis ? -1 : 0)}]
    set candidate {}
    set result {}
    for {incr i} {$i < $count} {incr i} {
        set time [lindex $t $i]
        set sample [expr {[lindex $y $i] - $offset}]
        if {($previous < 0 && $sample >= 0) || ($previous > 0 && $sample <= 0)} {
            set candidate [expr {$previous_time - $previous * ($time - $previous_time) / ($sample - $previous)}]
        }
        if {$sample > $hysteresis && $state <= 0} {
            if {$state < 0} {
                lappend result [list $candidate 1]
            }
            set state 1
        } elseif {$sample < -$hysteresis && $state >= 0} {
            if {$state > 0} {
                lappend result [list $candidate -1]
            }
            set state -1
        }
        set previous_time $time
        set previous $sample
    }
    return $result
}

proc waveform::rising {crossings} {
    set times {}
    foreach crossing $crossings {
        lassign $crossing time direction
        if {$direction > 0} {
            lappend times $time
        }
    }
    return $times
}

# Window of whole periods from time start to time stop, or to the end of
# the record where stop is empty
proc waveform::periods {data start {stop {}}} {
    variable hysteresis_share
    variable hysteresis_floor

    set path [dict get $data path]
    set t [dict get $data t]
    set y [dict get $data iout]
    if {$stop eq ""} {
        set stop [lindex $t end]
    }
    set start_us [format %.1f [expr {$start * 1e6}]]
    if {[lindex $t end] <= $start || $stop <= $start} {
        error "$path: the record ends before the window at $start_us us"
    }

    # Estimate the offset and swing over the raw window
    set i [locate $data $start]
    if {[lindex $t $i] < $start} {
        incr i
    }
    set j [locate $data $stop]
    set window [lrange $y $i $j]
    set high [tcl::mathfunc::max {*}$window]
    set low [tcl::mathfunc::min {*}$window]
    set offset [expr {[tcl::mathop::+ {*}$window] / [llength $window]}]
    set hysteresis [expr {max($hysteresis_share * ($high - $low) / 2.0, $hysteresis_floor)}]

    # Find the crossings, then again about the mean over whole periods
    foreach pass {raw whole} {
        set crossings {}
        foreach crossing [crossings $data $offset $hysteresis $start] {
            if {[lindex $crossing 0] <= $stop} {
                lappend crossings $crossing
            }
        }
        set rising [rising $crossings]
        if {[llength $crossings] == 0} {
            error "$path: iout has no zero crossings after $start_us us"
        }
        if {[llength $rising] < 2} {
            error "$path: the window from $start_us us holds no whole period"
        }
        set first [lindex $rising 0]
        set last [lindex $rising end]
        if {$pass eq "raw"} {
            set offset [average $data iout $first $last]
        }
    }

    # Keep the crossings that bound the whole periods
    set bounded {}
    foreach crossing $crossings {
        set time [lindex $crossing 0]
        if {$time >= $first && $time <= $last} {
            lappend bounded $crossing
        }
    }

    return [dict create offset $offset hysteresis $hysteresis crossings $bounded \
        first $first last $last count [expr {[llength $rising] - 1}]]
}

proc waveform::frequency {window} {
    dict with window {
        return [expr {$count / ($last - $first)}]
    }
}

# Largest excursion from offset in each half period, each {time magnitude sign}
proc waveform::extrema {data offset crossings} {
    set t [dict get $data t]
    set y [dict get $data iout]
    set result {}
    for {set k 1} {$k < [llength $crossings]} {incr k} {
        lassign [lindex $crossings [expr {$k - 1}]] from direction
        set to [lindex $crossings $k 0]
        set i [expr {[locate $data $from] + 1}]
        set best {}
        for {} {$i < [llength $t] && [lindex $t $i] < $to} {incr i} {
            set excursion [expr {$direction * ([lindex $y $i] - $offset)}]
            if {$best eq "" || $excursion > $best} {
                set best $excursion
                set best_time [lindex $t $i]
            }
        }
        if {$best ne ""} {
            lappend result [list $best_time $best $direction]
        }
    }
    return $result
}

proc waveform::amplitude {data window} {
    set peaks [extrema $data [dict get $window offset] [dict get $window crossings]]
    if {[llength $peaks] == 0} {
        error "[dict get $data path]: no half period in the window holds a sample"
    }
    set sum 0.0
    foreach peak $peaks {
        set sum [expr {$sum + [lindex $peak 1]}]
    }
    return [expr {$sum / [llength $peaks]}]
}

# THD, H2 and H3 in dBc from the harmonic bins of a DFT over the whole
# periods, as a dict
proc waveform::distortion {data window} {
    variable harmonics

    set path [dict get $data path]
    set first [dict get $window first]
    set last [dict get $window last]
    set periods [dict get $window count]
    set offset [dict get $window offset]

    # Resample onto a grid of exactly the whole periods
    set points [expr {int(round(($last - $first) / [dict get $data step]))}]
    if {$points <= 2 * $harmonics * $periods} {
        error "$path: the time step is too coarse for harmonic $harmonics"
    }
    set t [dict get $data t]
    set y [dict get $data iout]
    set interval [expr {($last - $first) / $points}]
    set i [locate $data $first]
    set x {}
    for {set m 0} {$m < $points} {incr m} {
        set time [expr {$first + $m * $interval}]
        while {[lindex $t [expr {$i + 1}]] < $time} {
            incr i
        }
        set t0 [lindex $t $i]
        set y0 [lindex $y $i]
        set y1 [lindex $y [expr {$i + 1}]]
        lappend x [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ([lindex $t [expr {$i + 1}]] - $t0) - $offset}]
    }

    # Sum the harmonic bins, harmonic k sits at bin k times the period count
    set pi [expr {acos(-1)}]
    set harmonic_power 0.0
    for {set k 1} {$k <= $harmonics} {incr k} {
        set omega [expr {2.0 * $pi * $k * $periods / $points}]
        set re 0.0
        set im 0.0
        set m 0
        foreach sample $x {
            set re [expr {$re + $sample * cos($omega * $m)}]
            set im [expr {$im - $sample * sin($omega * $m)}]
            incr m
        }
        set power($k) [expr {$re * $re + $im * $im}]
        if {$k > 1} {
            set harmonic_power [expr {$harmonic_power + $power($k)}]
        }
    }
    set fundamental $power(1)
    if {$fundamental <= 0} {
        error "$path: iout has no fundamental"
    }

    # Clamp at -200 dBc so that an ideal sine still gives finite figures
    return [dict create \
        thd [expr {10.0 * log10(max($harmonic_power / $fundamental, 1e-20))}] \
        h2 [expr {10.0 * log10(max($power(2) / $fundamental, 1e-20))}] \
        h3 [expr {10.0 * log10(max($power(3) / $fundamental, 1e-20))}]]
}

# Largest excursion of iout from offset inside [from, to]
proc waveform::excursion {data offset from to} {
    set t [dict get $data t]
    set y [dict get $data iout]
    set largest {}
    for {set i [locate $data $from]} {$i < [dict get $data count]} {incr i} {
        set time [lindex $t $i]
        if {$time > $to} {
            break
        }
        if {$time < $from} {
            continue
        }
        set size [expr {abs([lindex $y $i] - $offset)}]
        if {$largest eq "" || $size > $largest} {
            set largest $size
        }
    }
    if {$largest eq ""} {
        error [format "%s: no sample from %.1f us to %.1f us" [dict get $data path] \
            [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    return $largest
}

# Crossings of iout from a reference time on, up to time stop where it is
# given, about the window offset
proc waveform::track {data window reference {stop {}}} {
    set result {}
    foreach crossing [crossings $data [dict get $window offset] [dict get $window hysteresis] $reference] {
        if {$stop eq "" || [lindex $crossing 0] <= $stop} {
            lappend result $crossing
        }
    }
    return $result
}

# Time from the reference to the first extremum of the final run of
# half-period extrema that lie within the settle band of the window's
# amplitude of the same sign. Each sign is held to its own final peak, because
# offset and even harmonics leave the two half periods unequal.
proc waveform::settling {data window crossings reference} {
    variable settle_band

    set path [dict get $data path]
    set offset [dict get $window offset]
    foreach sign {1 -1} {
        set sum($sign) 0.0
        set count($sign) 0
    }
    foreach peak [extrema $data $offset [dict get $window crossings]] {
        lassign $peak time magnitude sign
        set sum($sign) [expr {$sum($sign) + $magnitude}]
        incr count($sign)
    }
    foreach sign {1 -1} {
        if {$count($sign) == 0} {
            error "$path: the window holds no half period of each sign"
        }
        set final($sign) [expr {$sum($sign) / $count($sign)}]
    }

    set peaks [extrema $data $offset $crossings]
    if {[llength $peaks] == 0} {
        error [format "%s: no whole half period of iout after %.1f us" $path [expr {$reference * 1e6}]]
    }
    set settled [llength $peaks]
    for {set k [expr {[llength $peaks] - 1}]} {$k >= 0} {incr k -1} {
        lassign [lindex $peaks $k] time magnitude sign
        if {abs($magnitude - $final($sign)) > $settle_band * $final($sign)} {
            break
        }
        set settled $k
    }
    if {$settled == [llength $peaks]} {
        error [format "%s: iout never settles within %g%% of its final peaks (%.4g nA and %.4g nA)" \
            $path [expr {100 * $settle_band}] [expr {$final(1) * 1e9}] [expr {$final(-1) * 1e9}]]
    }
    return [expr {[lindex $peaks $settled 0] - $reference}]
}

# Whole periods, rising crossing to rising crossing, inside [from, to]
proc waveform::cycles {crossings from to} {
    set rising [rising $crossings]
    set count 0
    for {set k 1} {$k < [llength $rising]} {incr k} {
        if {[lindex $rising [expr {$k - 1}]] >= $from && [lindex $rising $k] <= $to} {
            incr count
        }
    }
    return $count
}
