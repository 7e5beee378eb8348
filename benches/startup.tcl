#!/usr/bin/env tclsh
# Start-up figures from the startup bench's waveform table

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval startup {
    variable band 0.01
    variable phases_after_release 10
    variable guard 100e-9
}

# Both common modes are read at the end of each phase, 100 ns before its early
# edge falls, so that switch charge in the gaps does not count.
# cm_settle_us: from the start of the supply ramp (the table's first point)
# until the output common mode of each phase stays within 10 mV of that
# phase's last reading before reset release. sum_cm_min_v, sum_cm_max_v: the summing-node common mode over
# the first phases after release.
proc startup::figures {table} {
    variable band
    variable phases_after_release
    variable guard
    set time [waveform::column $table time]
    set cm [waveform::column $table cm]
    set sum_cm [waveform::column $table sum_cm]
    set rst_n [waveform::column $table rst_n]
    set releases [waveform::crossings $time $rst_n [expr {[waveform::peak $rst_n] / 2.0}] rise]
    if {[llength $releases] != 1} {
        error "expected one reset release, found [llength $releases]"
    }
    set t_release [lindex $releases 0]

    # The output common mode can start near its final level, since the
    # references are up before the supply, so the ramp is checked on VDDA.
    set vdda [waveform::column $table vdda]
    if {[lindex $vdda 0] > [waveform::peak $vdda] / 2.0} {
        error "the table starts after the supply ramp"
    }

    # phase ends of each phase, and of both together
    set ends [dict create]
    foreach name {p1e p2e} {
        set values [waveform::column $table $name]
        set list {}
        foreach t [waveform::crossings $time $values [expr {[waveform::peak $values] / 2.0}] fall] {
            lappend list [expr {$t - $guard}]
        }
        dict set ends $name $list
    }

    # The two phases load the OTA differently, so each settles to its own level.
    set t_settled [lindex $time 0]
    foreach name {p1e p2e} {
        set before {}
        foreach t [dict get $ends $name] {
            if {$t < $t_release} {
                lappend before $t
            }
        }
        if {[llength $before] < 2} {
            error "fewer than two $name phases before reset release"
        }
        set final [waveform::value_at $time $cm [lindex $before end]]
        foreach t $before {
            if {abs([waveform::value_at $time $cm $t] - $final) > $band} {
                set t_settled [expr {max($t_settled, $t)}]
            }
        }
    }

    set after {}
    foreach t [lsort -real [concat [dict get $ends p1e] [dict get $ends p2e]]] {
        if {$t > $t_release && [llength $after] < $phases_after_release} {
            lappend after $t
        }
    }
    if {[llength $after] < $phases_after_release} {
        error "only [llength $after] phases after reset release"
    }

    set samples {}
    foreach t $after {
        lappend samples [waveform::value_at $time $sum_cm $t]
    }
    return [dict create \
        cm_settle_us [expr {1e6 * ($t_settled - [lindex $time 0])}] \
        sum_cm_min_v [tcl::mathfunc::min {*}$samples] \
        sum_cm_max_v [tcl::mathfunc::max {*}$samples]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard startup {
        set path [post::table_path $::argv startup_waves.txt]
        post::print [startup::figures [waveform::read_table $path]]
    }
}
