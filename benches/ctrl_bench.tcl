#!/usr/bin/env tclsh
# sine_ctrl self-checking bench around the source model

set root [file dirname [file dirname [file normalize [info script]]]]

# Read the checker's count from the ngspice output
proc failure_count {text} {
    if {[regexp {time reversal} $text]} {
        error "ngspice stepped back in time after Icarus had moved on"
    }
    set counts [regexp -all -inline {ctrl bench: (\d+) checks, (\S+) failures} $text]
    if {[llength $counts] != 3} {
        error "no single summary line of the checker in the ngspice output"
    }
    lassign $counts -> checks count
    if {![string is integer -strict $count] || $count < 0} {
        error "unreadable failure count: $count"
    }
    if {$checks == 0} {
        error "the checker made no check"
    }
    return $count
}

# Keep the checker's own lines, which ngspice's progress output interleaves
proc checker_lines {text} {
    regsub -all { *Reference value : +[-+]?[0-9.]+(e[-+]?[0-9]+)?} $text "\n" text
    set text [string map {\r \n} $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^ctrl (bench|check)} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

proc deck {root vdd} {
    return [string map [list @ROOT@ $root @VDD@ $vdd] {* rutsine control logic around the source model

.param vdd=@VDD@
.include @ROOT@/benches/lib/fixture.sp

Vdd vdd 0 {vdd}

* source model into the electrode load
Nsource vdd 0 en iout phase bias_ready source_model
.model source_model rutsine_model
Viout iout load 0
Xload load bench_load
Cphase phase 0 5f
Crdy bias_ready 0 5f

* logic, stimulus and checker in Icarus
* ready stays inside Icarus: a digital output that changes at an analog
* edge made ngspice step back in time after Icarus had moved on.
Asense [phase bias_ready] [phase_d bias_ready_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2}
Alogic [phase_d bias_ready_d] [en_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim.vvp"]
Adrive [en_d] [ens] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Ren ens en 1k
Cen en 0 10f

.control
pre_osdi rutsine.osdi
save v(en) v(phase) v(bias_ready)
tran 0.1u 3.5m
.endc
.end
}]
}

proc main {argv} {
    global root
    foreach tool {iverilog ngspice openvaf} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    set model [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root model rutsine.va]}]]
    if {![file exists $model]} {
        error "missing model $model"
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build ctrl bench]}]
    file mkdir $work
    set vdd [expr {[info exists ::env(SIGNOFF_VDD)] ? $::env(SIGNOFF_VDD) : 1.2}]

    # compile the model and the logic with its checker
    puts "ctrl bench: compiling [file tail $model]"
    file copy -force $model [file join $work rutsine.va]
    if {[catch {exec openvaf [file join $work rutsine.va] -o [file join $work rutsine.osdi] 2>@1} message]} {
        error "openvaf failed: $message"
    }
    puts "ctrl bench: compiling sine_ctrl and its checker"
    if {[catch {exec iverilog -g2012 -o [file join $work ctrl_cosim.vvp] \
            [file join $root benches ctrl_cosim.sv] [file join $root rtl sine_ctrl.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }

    # run the deck in the work folder, where d_cosim finds the compiled logic
    set channel [open [file join $work ctrl_bench.sp] w]
    puts -nonewline $channel [deck $root $vdd]
    close $channel
    puts "ctrl bench: ngspice with d_cosim"
    set here [pwd]
    cd $work
    set status [catch {exec ngspice -b ctrl_bench.sp 2>@1} text]
    cd $here
    set channel [open [file join $work ctrl_bench.log] w]
    puts $channel $text
    close $channel
    if {$status} {
        error "ngspice failed, see [file join $work ctrl_bench.log]"
    }
    set count [failure_count $text]
    foreach line [checker_lines $text] {
        puts $line
    }
    puts "failures = $count"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "ctrl bench: $message"
        exit 1
    }
}
