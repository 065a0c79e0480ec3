#!/usr/bin/env tclsh
# Model sweep table

source [file join [file dirname [file normalize [info script]]] lib.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh sweep.tcl TABLE BENCH FOLDER..."
    exit 2
}
set folders {}
set bench [lindex $argv 1]
foreach run [lrange $argv 2 end] {
    set found [glob -nocomplain -type d [file join $run spec $bench *]]
    if {[llength $found] != 1} {
        puts stderr "model sweep: $run holds [llength $found] runs of bench $bench, 1 expected"
        exit 1
    }
    lappend folders [lindex $found 0]
}
if {[catch {model::sweep_table $folders} table]} {
    puts stderr "model sweep: $table"
    exit 1
}
model::write_text [lindex $argv 0] $table
model::progress "wrote [llength $folders] points to [lindex $argv 0]"
puts -nonewline $table
