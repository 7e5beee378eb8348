#!/usr/bin/env tclsh
# Start-up figures from the startup bench's waveform table

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval startup {
    variable band 0.01
    variable window 0.05
    variable target 0.6
    variable settled_part 2e-6
    variable level_count 8
    variable phases_after_release 10
    variable guard 100e-9
}

# Early phase columns of the table, p1e and p2e for Serapha and p1e to p3e
# for Serapha3
proc startup::phase_names {table} {
    set names [lsort [lsearch -all -inline -regexp [dict keys $table] {^p[0-9]e$}]]
    if {[llength $names] < 2} {
        error "the waveform table has [llength $names] early phase columns, at least two expected"
    }
    return $names
}

# Phase ends, 100 ns before each early edge falls, so that switch charge in
# the gaps does not count.
proc startup::phase_ends {table} {
    variable guard
    set time [waveform::column $table time]
    set ends [dict create]
    foreach name [phase_names $table] {
        set values [waveform::column $table $name]
        set list {}
        foreach t [waveform::crossings $time $values [expr {[waveform::peak $values] / 2.0}] fall] {
            lappend list [expr {$t - $guard}]
        }
        dict set ends $name $list
    }
    return $ends
}

# The output common mode is judged at every point of the last stretch of each
# phase (2 us for Serapha's 5 us phases), where the OTA has settled, up to
# t_last. Each phase has its own final range, because the integrators load
# the OTA differently, and that
# range runs from the lowest to the highest of the phase's last eight
# readings up to t_last. With the loop running, the common mode moves by up
# to 10 mV with the bit pattern, so a single last reading would not do. A
# point counts as unsettled when it lies more than 10 mV outside its phase's
# final range, or outside 50 mV of the CMFB's target, the mid-point of VREFP
# and VREFN. The settling time runs from the first point of the table to the
# last unsettled point, or to the start of the first judged stretch if none
# is unsettled. The offset is the largest distance of either final range
# from the target.
proc startup::settling {table ends t_last} {
    variable band
    variable window
    variable target
    variable settled_part
    variable level_count
    set time [waveform::column $table time]
    set cm [waveform::column $table cm]
    set t_start {}
    set t_settled {}
    set offset 0.0
    foreach name [dict keys $ends] {
        set before {}
        foreach t [dict get $ends $name] {
            if {$t <= $t_last} {
                lappend before $t
            }
        }
        if {[llength $before] < $level_count + 1} {
            error "fewer than [expr {$level_count + 1}] $name phases to judge"
        }
        set readings {}
        foreach t [lrange $before end-[expr {$level_count - 1}] end] {
            lappend readings [waveform::value_at $time $cm $t]
        }
        set low [tcl::mathfunc::min {*}$readings]
        set high [tcl::mathfunc::max {*}$readings]
        set offset [expr {max($offset, abs($low - $target), abs($high - $target))}]
        set first [expr {[lindex $before 0] - $settled_part}]
        if {$t_start eq {} || $first < $t_start} {
            set t_start $first
        }
        set stretches {}
        foreach t $before {
            lappend stretches [list [expr {$t - $settled_part}] $t]
        }
        set stretches [lassign $stretches stretch]
        foreach t $time v $cm {
            while {$stretch ne {} && $t > [lindex $stretch 1]} {
                set stretches [lassign $stretches stretch]
            }
            if {$stretch eq {}} {
                break
            }
            if {$t < [lindex $stretch 0]} {
                continue
            }
            if {($v < $low - $band || $v > $high + $band || abs($v - $target) > $window)
                    && ($t_settled eq {} || $t > $t_settled)} {
                set t_settled $t
            }
        }
    }
    if {$t_settled eq {}} {
        set t_settled $t_start
    }
    return [list [expr {1e6 * ($t_settled - [lindex $time 0])}] [expr {1e3 * $offset}]]
}

proc startup::check_ramp {table} {
    set vdda [waveform::column $table vdda]
    if {[lindex $vdda 0] > [waveform::peak $vdda] / 2.0} {
        error "the table starts after the supply ramp"
    }
}

# cm_settle_us and cm_offset_mv of the run with RST_N low, up to its release,
# and the summing-node common mode over the first phases after release
# (sum_cm_min_v, sum_cm_max_v).
proc startup::figures {table} {
    variable phases_after_release
    check_ramp $table
    set time [waveform::column $table time]
    set sum_cm [waveform::column $table sum_cm]
    set rst_n [waveform::column $table rst_n]
    set releases [waveform::crossings $time $rst_n [expr {[waveform::peak $rst_n] / 2.0}] rise]
    if {[llength $releases] != 1} {
        error "expected one reset release, found [llength $releases]"
    }
    set t_release [lindex $releases 0]
    set ends [phase_ends $table]
    lassign [settling $table $ends $t_release] settle_us offset_mv

    set after {}
    foreach t [lsort -real [concat {*}[dict values $ends]]] {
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
        cm_settle_us $settle_us \
        cm_offset_mv $offset_mv \
        sum_cm_min_v [tcl::mathfunc::min {*}$samples] \
        sum_cm_max_v [tcl::mathfunc::max {*}$samples]]
}

# The run with the clock through the ramp and RST_N high all along, judged
# up to its end (free_cm_settle_us, free_cm_offset_mv).
proc startup::free_figures {table} {
    check_ramp $table
    set time [waveform::column $table time]
    set rst_n [waveform::column $table rst_n]
    set vdda [waveform::column $table vdda]
    set high [expr {[waveform::peak $rst_n] / 2.0}]
    set up [expr {0.9 * [waveform::peak $vdda]}]
    foreach t $time v $rst_n supply $vdda {
        if {$supply > $up && $v < $high} {
            error "RST_N is low at [format %.3g $t] s in the run without reset"
        }
    }
    lassign [settling $table [phase_ends $table] [lindex $time end]] settle_us offset_mv
    return [dict create free_cm_settle_us $settle_us free_cm_offset_mv $offset_mv]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard startup {
        set arguments $::argv
        if {[lindex $arguments 0] eq "-settled"} {
            set startup::settled_part [lindex $arguments 1]
            if {![string is double -strict $startup::settled_part] || !($startup::settled_part > 0)} {
                error "the settled stretch '$startup::settled_part' is not a time in seconds"
            }
            set arguments [lrange $arguments 2 end]
        }
        if {[llength $arguments] == 2} {
            lassign $arguments path free_path
        } else {
            set path [post::table_path {} startup_waves.txt]
            set free_path [post::table_path {} startup_free_waves.txt]
        }
        post::print [startup::figures [waveform::read_table $path]]
        post::print [startup::free_figures [waveform::read_table $free_path]]
    }
}
