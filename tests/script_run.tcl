# Figure script runner for the Tcl tests

# Run a figure script on its files with SIGNOFF_VDD set (-vdd, or unset),
# and return its exit code, output, figures and messages. ::scratch holds
# the captured streams.
proc run_script {script args} {
    set options [dict merge {-vdd 1.2} [lrange $args 0 end-1]]
    set files [lindex $args end]
    set saved [array get ::env SIGNOFF_VDD]
    if {[dict get $options -vdd] eq "unset"} {
        unset -nocomplain ::env(SIGNOFF_VDD)
    } else {
        set ::env(SIGNOFF_VDD) [dict get $options -vdd]
    }
    set outputs [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec [info nameofexecutable] $script {*}$files > $outputs 2> $errors} - details]
    if {$code} {
        lassign [dict get $details -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : 127}]
    }
    unset -nocomplain ::env(SIGNOFF_VDD)
    array set ::env $saved

    set channel [open $outputs]
    set output [read $channel]
    close $channel
    set channel [open $errors]
    set message [read $channel]
    close $channel
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $code output $output figures $figures message $message]
}
