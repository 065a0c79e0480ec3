#!/usr/bin/env tclsh
# sine_ctrl flow run

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {slow fast}
set corner_figures {setup_slack_ns hold_slack_ns slew_violations capacitance_violations
    fanout_violations antenna_violations}

# Read the "corner NAME FIGURE VALUE" lines of a timing log into a dict
proc corner_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^corner (\S+) (\S+) (.*)$} $line -> corner name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "unreadable figure in the timing log: $line"
        }
        dict set figures $corner $name $value
    }
    return $figures
}

# Take the worst slack over the corners and add up their violations
proc worst_figures {figures corners names} {
    set setup {}
    set hold {}
    set violations 0
    foreach corner $corners {
        foreach name $names {
            if {![dict exists $figures $corner $name]} {
                error "missing $name at corner $corner"
            }
        }
        set s [dict get $figures $corner setup_slack_ns]
        set h [dict get $figures $corner hold_slack_ns]
        if {$setup eq "" || $s < $setup} {set setup $s}
        if {$hold eq "" || $h < $hold} {set hold $h}
        foreach name $names {
            if {[string match *_violations $name]} {
                set count [dict get $figures $corner $name]
                if {![string is integer -strict $count] || $count < 0} {
                    error "bad count $name = $count at corner $corner"
                }
                incr violations $count
            }
        }
    }
    return [list $setup $hold $violations]
}

# Read one count from a stage's metrics file
proc metric {file key} {
    if {![file exists $file]} {
        error "missing metrics file $file"
    }
    set channel [open $file]
    set data [::json::json2dict [read $channel]]
    close $channel
    if {![dict exists $data $key]} {
        error "missing metric $key in $file"
    }
    set value [dict get $data $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "bad metric $key = $value in $file"
    }
    return $value
}

# Run one command, its output to a log, and fail with the log's tail
proc run_logged {log args} {
    if {[catch {exec {*}$args >>& $log} message]} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        puts [join [lrange $lines end-30 end] \n]
        error "failed: [lindex $args 0] ($message)"
    }
}

proc main {argv} {
    global root corners corner_figures

    # pick the build folder
    if {[llength $argv] > 0} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize [file join $::env(SIGNOFF_DIR) flow]]
    } else {
        set work [file join $root build ctrl flow]
    }

    # check the tools and the kit
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file exists $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME does not hold the stock flow"
    }
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set libs [dict create \
        slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
        fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

    # run the stock flow from a clean folder
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set make [list make -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base]
    foreach stage {synth floorplan place cts route finish} {
        puts "flow: $stage"
        flush stdout
        run_logged $log {*}$make $stage
    }
    set results [file join $work results ihp-sg13g2 sine_ctrl base]
    set logs [file join $work logs ihp-sg13g2 sine_ctrl base]
    foreach file {6_final.odb 6_final.spef 6_final.v} {
        if {![file exists [file join $results $file]]} {
            error "the flow wrote no $file"
        }
    }

    # time each corner in its own session
    set text ""
    foreach corner $corners {
        puts "timing: $corner"
        flush stdout
        set timing_log [file join $work sta_$corner.log]
        set ::env(CTRL_LIBS) [dict get $libs $corner]
        set ::env(CTRL_RESULTS) $results
        set ::env(CTRL_SDC) [file join $root flow ctrl.sdc]
        set ::env(CTRL_CORNER) $corner
        run_logged $timing_log openroad -no_init -exit [file join $root flow sta.tcl]
        set channel [open $timing_log]
        append text [read $channel]
        close $channel
    }
    lassign [worst_figures [corner_figures $text] $corners $corner_figures] setup hold timing_violations

    # count what the routing and fill stages report
    set route_drc [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    set route_antenna [expr {[metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__nets] \
        + [metric [file join $logs 5_2_route.json] detailedroute__antenna__violating__pins]}]
    set placement [metric [file join $logs 5_3_fillcell.json] design__violations]
    puts "route DRC: $route_drc, route antenna: $route_antenna, placement: $placement,\
        sign-off slew, capacitance, fanout and antenna: $timing_violations"

    # copy the routed netlist and its parasitics for the transistor netlist
    foreach file {6_final.v 6_final.spef} {
        file copy -force [file join $results $file] [file join [file dirname $work] $file]
    }

    puts "setup_slack_ns = [format %.3f $setup]"
    puts "hold_slack_ns = [format %.3f $hold]"
    puts "violations = [expr {$route_drc + $route_antenna + $placement + $timing_violations}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "ctrl flow: $message"
        exit 1
    }
}
