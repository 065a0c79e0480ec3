# Model bench procedures

namespace eval model {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Lines of an ngspice log that void its results, as signoff reads them
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\M}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {[Tt]imestep too small}
        {no such vector}
        {vector \S+ is not available}
        {no such command}
        {Unable to open input file}
        {\mmeas\w*\s+\w+\s+\S+.*failed!}
    }
}

proc model::progress {message} {
    puts stderr "model: $message"
}

proc model::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set, the bench runs under signoff"
    }
    return [string trim $::env($name)]
}

proc model::read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc model::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# Subcircuit names that a netlist defines
proc model::cells {netlist} {
    set names {}
    foreach line [split [read_text $netlist] "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    if {[llength $names] == 0} {
        error "$netlist: defines no subcircuit"
    }
    return $names
}

# Text of a deck with its .include files written out, less the title line of
# the top file and every subcircuit that the netlist already defines
proc model::inline {path cells {depth 0}} {
    if {$depth > 8} {
        error "$path: includes nest deeper than 8 files"
    }
    set lines [split [read_text $path] "\n"]
    if {$depth == 0} {
        set lines [lrange $lines 1 end]
    }
    set folder [file dirname [file normalize $path]]
    set result {}
    set dropping {}
    foreach line $lines {
        if {$dropping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set dropping {}
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [string tolower $name] in $cells} {
            set dropping $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            append result [inline [file join $folder $file] $cells [expr {$depth + 1}]] "\n"
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        append result $line "\n"
    }
    if {$dropping ne ""} {
        error "$path: subcircuit $dropping has no .ends"
    }
    return $result
}

# Write a run deck: title, signoff's header and netlist, the source deck's
# body, then parameters as .param lines and ngspice commands that must come
# before the circuit is read
proc model::deck {source target header netlist {parameters {}} {preload {}}} {
    set title [lindex [split [read_text $source] "\n"] 0]
    if {![string match "\\**" $title]} {
        error "$source: the first line must be a title starting with *"
    }
    set text "$title\n"
    if {$preload ne ""} {
        append text ".control\n$preload\n.endc\n"
    }
    append text ".include $header\n.include $netlist\n"
    foreach {name value} $parameters {
        append text ".param $name=$value\n"
    }
    append text [inline $source [cells $netlist]]
    append text ".end\n"
    write_text $target $text
    return $target
}

# Lines of a log that void its results
proc model::failures {text} {
    variable failures
    set found {}
    foreach line [split $text "\n"] {
        foreach pattern $failures {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Run ngspice on a deck in its folder and return its log
proc model::simulate {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set name [file tail [file rootname $deck]]
    progress "running $name"
    set start [clock seconds]
    set status [catch {exec -ignorestderr sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} \
        sh $folder [file tail $deck] [file tail $log]} message]
    set text [expr {[file isfile $log] ? [read_text $log] : ""}]
    if {$status} {
        error "ngspice stopped on $name ($message), see $log"
    }
    set found [failures $text]
    if {[llength $found] > 0} {
        error "ngspice failed on $name: [lindex $found 0], see $log"
    }
    progress "finished $name in [expr {[clock seconds] - $start}] s"
    return $text
}

# Values that a log prints as "name = number", the last of each name
proc model::values {text} {
    variable number
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)(\\s.*)?\$" $line -> name value]} {
            dict set result [string tolower $name] [expr {double($value)}]
        }
    }
    return $result
}

# The named values, each a finite number, or an error naming the first missing
proc model::require {values names source} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source: $name was not printed"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            error "$source: $name is not a finite number"
        }
        dict set result $name $value
    }
    return $result
}

# Frequency, peak and distortion of iout over the whole periods from time
# start to the end of a record
proc model::tone {path start} {
    set data [waveform::load $path]
    set window [waveform::periods $data $start]
    if {[dict get $window count] < 3} {
        error "$path: [dict get $window count] whole periods after [expr {$start * 1e6}] us, 3 needed"
    }
    set distortion [waveform::distortion $data $window]
    return [dict create \
        freq_khz [expr {[waveform::frequency $window] / 1e3}] \
        amp_na [expr {[waveform::amplitude $data $window] * 1e9}] \
        thd_dbc [dict get $distortion thd] \
        h2_dbc [dict get $distortion h2] \
        h3_dbc [dict get $distortion h3] \
        periods [dict get $window count]]
}

# Model against transistors: amplitude error in % of the transistors'
# figure (magnitude), frequency error in % (signed) and THD difference in dB
# (model less transistors)
proc model::compare {model circuit} {
    foreach name {freq_khz amp_na thd_dbc} {
        foreach side {model circuit} {
            if {![dict exists [set $side] $name]} {
                error "the $side figures hold no $name"
            }
        }
    }
    set amp [dict get $circuit amp_na]
    set freq [dict get $circuit freq_khz]
    if {$amp <= 0 || $freq <= 0} {
        error "the transistor figures give no tone"
    }
    return [dict create \
        amp_error_pct [expr {100.0 * abs([dict get $model amp_na] - $amp) / $amp}] \
        freq_error_pct [expr {100.0 * ([dict get $model freq_khz] - $freq) / $freq}] \
        thd_diff_db [expr {[dict get $model thd_dbc] - [dict get $circuit thd_dbc]}]]
}

# Supply, temperature and model figures of one sweep point from the run
# folder that signoff left: header.spice and command.log
proc model::point {folder} {
    variable number
    set header [read_text [file join $folder header.spice]]
    if {![regexp -line "^\\.temp\\s+($number)\\s*\$" $header -> temp]} {
        error "$folder/header.spice: no .temp line"
    }
    if {![regexp -line "^\\.param\\s+vdd=($number)\\s*\$" $header -> vdd]} {
        error "$folder/header.spice: no .param vdd line"
    }
    set figures [require [values [read_text [file join $folder command.log]]] \
        {freq_khz amp_na thd_dbc} $folder/command.log]
    return [dict merge [dict create vdd [expr {double($vdd)}] temp [expr {double($temp)}]] $figures]
}

# Sweep table, one line a point in the order given
proc model::sweep_table {folders} {
    if {[llength $folders] == 0} {
        error "the sweep has no points"
    }
    set text "vdd,temp,freq_khz,amp_na,thd_dbc\n"
    foreach folder $folders {
        set point [point $folder]
        append text [format "%.4g,%.4g,%.5g,%.5g,%.4g\n" [dict get $point vdd] [dict get $point temp] \
            [dict get $point freq_khz] [dict get $point amp_na] [dict get $point thd_dbc]]
    }
    return $text
}
