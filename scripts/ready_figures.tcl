#!/usr/bin/env tclsh
# Ready pin figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# A phase edge up to this long before ready's own edge is the one that
# raised it: the logic's clock-to-output delay is well under a microsecond,
# and a period is about 100 us.
set edge_slack 2e-6

# Ready is judged low or high this long after each edge of en, ready or
# bias-ready, so that the edges themselves stay out of the levels.
set settle 5e-6

# Highest or lowest sample of a column over [from, to]
proc extreme {data column which from to} {
    set found {}
    foreach time [dict get $data t] value [dict get $data $column] {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$found eq "" || ($which eq "max" ? $value > $found : $value < $found)} {
            set found $value
        }
    }
    if {$found eq ""} {
        error [format "%s: no sample of %s between %.2f us and %.2f us" \
            [dict get $data path] $column [expr {$from * 1e6}] [expr {$to * 1e6}]]
    }
    return $found
}

proc measure_case {path vdd} {
    global edge_slack settle

    set data [waveform::load $path {rdy phase ready en}]
    set half [expr {$vdd / 2}]
    set stop [lindex [dict get $data t] end]

    # Find the last enable and the power-down intervals before it and after
    set enable [waveform::edge $data en $half last]
    set rises [waveform::edges $data en $half]
    set falls [waveform::edges $data en $half {} falls]

    # Find bias-ready and ready after the last enable
    set bias [waveform::edge $data rdy $half first $enable]
    set ready [waveform::edge $data ready $half first $enable]

    # Count the phase periods that ready waits after bias-ready
    set count 0
    if {$ready > $bias} {
        foreach time [waveform::edges $data phase $half] {
            if {$time > $bias && $time <= $ready + $edge_slack} {
                incr count
            }
        }
    }
    waveform::progress ready_figures [format "%s: enable at %.2f us, bias-ready at %.2f us, ready at %.2f us after %d phase edges" \
        [waveform::case_name $path ready_] [expr {$enable * 1e6}] [expr {$bias * 1e6}] [expr {$ready * 1e6}] $count]

    # Judge ready low until bias-ready and high from its edge to power-down
    set disable $stop
    foreach time $falls {
        if {$time > $enable} {
            set disable $time
            break
        }
    }
    set low [expr {[extreme $data ready max $enable [expr {$bias - $settle}]] / $vdd}]
    set high [expr {[extreme $data ready min [expr {$ready + $settle}] $disable] / $vdd}]
    set figures [list ready_edges $count ready_low $low ready_high $high]

    # Judge ready in each power-down interval of the record, the start of
    # the record too when en starts low
    set off {}
    if {[lindex [dict get $data en] 0] < $half} {
        set falls [linsert $falls 0 [expr {[lindex [dict get $data t] 0] - $settle}]]
    }
    foreach fall $falls {
        set next $stop
        foreach rise $rises {
            if {$rise > $fall} {
                set next $rise
                break
            }
        }
        if {$next - $fall <= 2 * $settle} {
            continue
        }
        set level [extreme $data ready max [expr {$fall + $settle}] $next]
        if {$off eq "" || $level > $off} {
            set off $level
        }
    }
    if {$off ne ""} {
        lappend figures ready_off [expr {$off / $vdd}]
    }
    return $figures
}

proc measure {paths} {
    set vdd [waveform::supply]
    if {[llength $paths] == 1} {
        return [measure_case [lindex $paths 0] $vdd]
    }
    set names {}
    set figures {}
    foreach path $paths {
        set name [waveform::case_name $path ready_]
        if {$name in $names} {
            error "$path: case $name is given twice"
        }
        lappend names $name
        foreach {figure value} [measure_case $path $vdd] {
            lappend figures ${figure}_$name $value
        }
    }
    return $figures
}

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh ready_figures.tcl FILE \[FILE ...\]"
    exit 2
}
if {[catch {measure $argv} figures]} {
    puts stderr "ready_figures: $figures"
    exit 1
}
waveform::report $figures
