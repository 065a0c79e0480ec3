#!/usr/bin/env tclsh
# README results from a sign-off run

package require json

set begin "<!-- results begin: written by scripts/results.tcl, do not edit by hand -->"
set end "<!-- results end -->"

proc progress {message} {
    puts stderr "results: $message"
}

proc slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file, run the sign-off first"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read one configuration's verdict and specification table
proc configuration {build name} {
    set report [json::json2dict [slurp [file join $build signoff $name report.json]]]
    foreach key {verdict name} {
        if {![dict exists $report $key]} {
            error "$name: report.json has no $key"
        }
    }
    set table [string trim [slurp [file join $build signoff $name spec table.md]]]
    if {![string match "| Row |*" $table]} {
        error "$name: spec/table.md does not start with its header row"
    }
    return [list [dict get $report verdict] $table]
}

proc section {build run} {
    set lines [list "The tables below are copied by scripts/results.tcl from the sign-off run $run."]
    foreach name {rutsine core} title {"Whole circuit" "Drawn core alone"} {
        lassign [configuration $build $name] verdict table
        progress "$name: SIGNOFF $verdict"
        lappend lines "" "### $title (signoff/$name.toml, SIGNOFF $verdict)" "" $table
    }
    return [join $lines \n]
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh results.tcl README BUILD RUN"
    exit 2
}
lassign $argv readme build run
if {[catch {
    set text [slurp $readme]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "$readme: no results markers"
    }
    set body [section $build $run]
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n\n$body\n\n[string range $text $last end]"
    set channel [open $readme w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    puts stderr "results: $message"
    exit 1
}
progress "wrote $readme"
