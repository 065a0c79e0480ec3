#!/usr/bin/env tclsh
# sine_ctrl transistor netlist

# Ports of the subcircuit, in order, and the rail names of the cells
set subckt_ports {vlogic vss phase bias_ready ready}
set rails {VDD vlogic VSS vss}
set devices {sg13_lv_nmos sg13_lv_pmos}
set diodes {dantenna dpantenna}
set inner_load 0.5f

# Read the kit's cell subcircuits into a dict: name -> {ports lines}
proc read_cells {file} {
    set channel [open $file]
    set cells [dict create]
    set name ""
    foreach line [split [read $channel] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set body {}
            set ports [regexp -all -inline {\S+} $ports]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            if {$name ne ""} {
                dict set cells $name [list $ports $body]
            }
            set name ""
        } elseif {$name ne "" && [string trim $line] ne "" && ![string match {\**} $line]} {
            lappend body $line
        }
    }
    close $channel
    return $cells
}

# Check that a cell holds only the kit's devices with junction areas, and
# return its lines without m=1
proc check_cell {name body} {
    set lines {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {[regexp {^[Xx]} $line] && $model in $::devices} {
            foreach key {w l as ad ps pd} {
                if {![regexp -nocase "\\s$key=\[0-9.eE+-\]+\[a-zA-Z\]*" $line]} {
                    error "cell $name: device without $key: $line"
                }
            }
        } elseif {[regexp {^[Xx]} $line] && [lindex $words 3] in $::diodes} {
        } else {
            error "cell $name: not a kit device: $line"
        }
        if {[regexp {\sm=(\S+)} $line -> m] && $m ne "1"} {
            error "cell $name: multiplier m=$m: $line"
        }
        regsub {\s+m=1(\s|$)} $line {\1} line
        lappend lines $line
    }
    return $lines
}

# Give every inner net of a cell an estimated wire load, because the kit's
# schematic views carry none
proc inner_loads {body ports} {
    set nets {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set terminals [expr {[lindex $words 5] in $::devices ? [lrange $words 1 4] : [lrange $words 1 2]}]
        foreach net $terminals {
            if {$net ni $ports && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set lines {}
    foreach net $nets {
        lappend lines "XCi_$net $net VSS cparasitic c=$::inner_load"
    }
    return $lines
}

# Read the routed Verilog: ports and instances {cell name {pin net ...}}
proc read_verilog {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    regsub -all {//[^\n]*} $text {} text
    if {![regexp {module\s+sine_ctrl\s*\(([^)]*)\)\s*;(.*)endmodule} $text -> ports body]} {
        error "no module sine_ctrl in $file"
    }
    set instances {}
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(input|output|inout|wire)\s} $statement]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $statement -> cell name connections]} {
            error "unread statement in $file: $statement"
        }
        set pins {}
        foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $connections] {
            lappend pins $pin [string trim $net]
        }
        if {[llength $pins] == 0} {
            error "instance without pins in $file: $statement"
        }
        lappend instances [list $cell [string trim $name] $pins]
    }
    return $instances
}

# Read each net's total capacitance in fF from the SPEF
proc read_spef {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {\*C_UNIT\s+(\S+)\s+(\S+)} $text -> scale unit]} {
        error "no C_UNIT in $file"
    }
    set factor [dict get {PF 1e3 FF 1.0} [string toupper $unit]]
    set names [dict create]
    set loads [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\*(\d+)\s+(\S+)$} $line -> index name]} {
            dict set names "*$index" [string map {\\ {}} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> net cap]} {
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            dict set loads [string map {\\ {}} $net] [expr {$cap * $scale * $factor}]
        }
    }
    if {[dict size $loads] == 0} {
        error "no nets in $file"
    }
    return $loads
}

# Turn a Verilog net into a SPICE node
proc node {net} {
    set net [string trim [string map {\\ {}} $net]]
    if {[dict exists $::rails $net]} {
        return [dict get $::rails $net]
    }
    if {$net in $::subckt_ports} {
        return $net
    }
    return "n_[regsub -all {[^A-Za-z0-9_]} $net _]"
}

proc write_netlist {verilog spef cells_file out} {
    global rails subckt_ports
    set cells [read_cells $cells_file]
    set instances [read_verilog $verilog]
    set loads [read_spef $spef]

    set used [dict create]
    set lines {}
    set index 0
    set dropped 0
    foreach instance $instances {
        lassign $instance cell name pins
        if {![dict exists $cells $cell]} {
            error "cell $cell of $name is not in $cells_file"
        }
        lassign [dict get $cells $cell] ports body
        if {[llength $body] == 0} {
            incr dropped
            continue
        }
        dict set used $cell [check_cell $cell $body]
        set nodes {}
        foreach port $ports {
            if {[dict exists $rails $port]} {
                lappend nodes [dict get $rails $port]
            } elseif {[dict exists $pins $port] && [dict get $pins $port] ne ""} {
                lappend nodes [node [dict get $pins $port]]
            } else {
                lappend nodes "n_open_[incr index]"
            }
        }
        foreach {pin net} $pins {
            if {$pin ni $ports} {
                error "pin $pin of $name is not a port of $cell"
            }
        }
        lappend lines "X[regsub -all {[^A-Za-z0-9_]} $name _] [join $nodes] $cell"
    }
    foreach port {phase bias_ready ready} {
        set found 0
        foreach line $lines {
            if {[lsearch -exact [lrange $line 1 end-1] $port] >= 0} {
                set found 1
            }
        }
        if {!$found} {
            error "port $port reaches no cell"
        }
    }

    # wire loads from the routed parasitics
    set wires {}
    set count 0
    dict for {net cap} $loads {
        set spice [node $net]
        if {$spice in {vlogic vss} || $cap <= 0} {
            continue
        }
        lappend wires "XCw[incr count] $spice vss cparasitic c=[format %.3f $cap]f"
    }

    set channel [open $out w]
    puts $channel "* sine_ctrl routed netlist, kit cells as transistors"
    puts $channel "* written by scripts/ctrl_netlist.tcl from [file tail $verilog] and [file tail $spef]"
    dict for {cell body} $used {
        lassign [dict get $cells $cell] ports
        puts $channel "\n.subckt $cell [join $ports]"
        puts $channel [join $body \n]
        puts $channel [join [inner_loads $body $ports] \n]
        puts $channel ".ends $cell"
    }
    puts $channel "\n.subckt sine_ctrl [join $subckt_ports]"
    puts $channel [join $lines \n]
    puts $channel "* routed wire loads"
    puts $channel [join $wires \n]
    puts $channel ".ends sine_ctrl"
    close $channel
    return [list [llength $lines] [dict size $used] $dropped $count]
}

proc main {argv} {
    if {[llength $argv] != 3} {
        error "usage: ctrl_netlist.tcl ROUTED.v ROUTED.spef OUT.spice"
    }
    lassign $argv verilog spef out
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set cells_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach file [list $verilog $spef $cells_file] {
        if {![file exists $file]} {
            error "missing $file"
        }
    }
    file mkdir [file dirname $out]
    lassign [write_netlist $verilog $spef $cells_file $out] instances kinds dropped wires
    puts "ctrl netlist: $instances cells of $kinds kinds, $dropped without devices dropped, $wires wire loads, in $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "ctrl netlist: $message"
        exit 1
    }
}
