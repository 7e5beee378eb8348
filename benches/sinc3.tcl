#!/usr/bin/env tclsh
# sinc3 bench: the decimator's testbench and reset test in Icarus

namespace eval sinc3 {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {failures compared unknown_outputs}
    variable model {model serapha.sv}
    variable testbench {benches sinc3_tb.sv}
    # Icarus options that pick the testbench's modulator
    variable defines {}
    variable scratch sinc3
}

# Figures printed by the testbench. Every name must appear exactly once as
# a whole number, and the closing line must follow them.
proc sinc3::figures {text} {
    variable names
    set figures [dict create]
    set finished 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "sinc3 testbench finished"} {
            set finished 1
            continue
        }
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is digit -strict $value]} {
            error "sinc3: $name is not a count: $value"
        }
        if {[dict exists $figures $name]} {
            error "sinc3: $name printed twice"
        }
        dict set figures $name [expr {$value}]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "sinc3: the testbench printed no $name"
        }
    }
    if {!$finished} {
        error "sinc3: the testbench did not finish"
    }
    return $figures
}

# Compiles and runs the testbench on the given decimator sources
proc sinc3::run {directory {decimator {}}} {
    variable root
    variable model
    variable testbench
    variable defines
    if {$decimator eq {}} {
        set decimator [list [file join $root rtl sinc3.sv]]
    }
    file mkdir $directory
    set program [file join $directory sinc3_tb.vvp]
    file delete $program
    exec iverilog -g2012 -Wall {*}$defines -o $program \
        [file join $root {*}$model] {*}$decimator \
        [file join $root {*}$testbench] 2>@1
    set log [open [file join $directory sinc3.log] w]
    set status [catch {exec vvp -n $program 2>@1} output]
    puts $log $output
    close $log
    if {$status} {
        error "sinc3: vvp stopped: $output"
    }
    return [figures $output]
}

proc sinc3::main {} {
    global env
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $sinc3::root build $sinc3::scratch]}]
    if {[catch {sinc3::run $directory} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    sinc3::main
}
