# Python test suite runner

# Sourced by a test_*.tcl wrapper that sets suite_name, suite_label and
# suite_script.

set here [file dirname [file normalize [info script]]]

proc summary {total passed skipped failed} {
    puts [format "%s:\tTotal\t%d\tPassed\t%d\tSkipped\t%d\tFailed\t%d" \
        $::suite_name $total $passed $skipped $failed]
}

# Find the Python that the suite imports from
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
} else {
    set python /opt/eda/bin/python3
}
set found [auto_execok $python]
if {$found eq ""} {
    puts "no Python at $python, so the $suite_label tests cannot run (set PYTHON_EXE)"
    summary 1 0 0 1
    exit 1
}

# Run the unittest suite and echo it as it goes
set total ""
set verdict ""
set failed 0
set skipped 0
set channel [open |[list {*}$found [file join $here $suite_script] 2>@1] r]
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    regexp {^Ran (\d+) tests? in } $line -> total
    if {[regexp {^(OK|FAILED)(?: \((.*)\))?$} $line -> verdict details]} {
        foreach item [split $details ,] {
            lassign [split [string trim $item] =] key value
            switch -- $key {
                failures - errors - {unexpected successes} {incr failed $value}
                skipped {incr skipped $value}
            }
        }
    }
}
set crashed [catch {close $channel}]

# Count a run without a unittest summary, or one whose exit code disagrees, as failed
if {$total eq "" || $verdict eq ""} {
    puts "the $suite_label tests ended without a summary"
    summary [expr {$total eq "" ? 1 : max($total, 1)}] 0 0 [expr {$total eq "" ? 1 : max($total, 1)}]
    exit 1
}
if {($crashed || $verdict eq "FAILED") && $failed == 0} {
    set failed 1
}
set passed [expr {max($total - $failed - $skipped, 0)}]
summary $total $passed $skipped $failed
exit [expr {$failed > 0 ? 1 : 0}]
