#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set status 0

foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "running [file tail $file]"
    flush stdout

    # Echo the file's output and keep its tcltest summary
    set channel [open |[list [info nameofexecutable] $file {*}$argv 2>@1] r]
    set summary {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
    }
    if {[catch {close $channel}]} {
        set status 1
    }

    # Count a file that ends without a summary as one failure
    if {$summary eq ""} {
        puts "[file tail $file] ended without a summary"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}

if {$skipped > 0} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0 || $status ? 1 : 0}]
