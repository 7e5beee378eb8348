#!/usr/bin/env tclsh
# Integrator settling time of Serapha3, the slowest of its three phases

source [file join [file dirname [info script]] .. settling.tcl]

namespace eval settling3 {
    variable phases {p1 p2 p3}
}

# Each phase's time and step as Serapha's settling takes them, and the
# slowest time. Every phase must be found in the table.
proc settling3::times {table} {
    variable phases
    set figures [dict create]
    set slowest {}
    foreach phase $phases {
        lassign [settling::phase_time $table $phase] time_us step
        dict set figures time_${phase}_us $time_us
        dict set figures step_${phase}_v $step
        if {$slowest eq {} || $time_us > $slowest} {
            set slowest $time_us
        }
    }
    return [dict merge [dict create time_us $slowest] $figures]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard settling {
        set table [waveform::read_table [post::table_path $::argv settling_waves.txt]]
        post::print [settling3::times $table]
    }
}
