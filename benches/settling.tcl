#!/usr/bin/env tclsh
# Integrator settling time from the settling bench's waveform table

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval settling {
    variable tolerance 0.001
    variable guard 100e-9
}

# For each phase, the period with the largest output step, and the time from
# the phase's start (its late edge rising) until the differential output stays
# within 0.1 percent of that step around its final value. The final value is
# read 100 ns before the early phase falls, ahead of the switch's own charge.
proc settling::phase_time {table phase} {
    variable tolerance
    variable guard
    set time [waveform::column $table time]
    set out [waveform::column $table out]
    set level [expr {[waveform::peak [waveform::column $table $phase]] / 2.0}]
    set starts [waveform::crossings $time [waveform::column $table $phase] $level rise]
    set ends [waveform::crossings $time [waveform::column $table ${phase}e] $level fall]

    set best_step -1.0
    set best_time {}
    foreach t_start $starts {
        if {[catch {waveform::next_after $ends $t_start "end"} t_end]} {
            continue
        }
        set t_end [expr {$t_end - $guard}]
        set v_start [waveform::value_at $time $out $t_start]
        set v_end [waveform::value_at $time $out $t_end]
        set step [expr {abs($v_end - $v_start)}]
        if {$step <= $best_step} {
            continue
        }
        set band [expr {$tolerance * $step}]
        set t_settled $t_start
        set t_prev {}
        set e_prev {}
        foreach t $time v $out {
            if {$t < $t_start} {
                continue
            }
            if {$t > $t_end} {
                break
            }
            set error [expr {abs($v - $v_end) - $band}]
            if {$e_prev ne {} && $e_prev > 0 && $error <= 0} {
                set t_settled [expr {$t_prev + $e_prev * ($t - $t_prev) / ($e_prev - $error)}]
            } elseif {$error > 0} {
                set t_settled $t
            }
            set t_prev $t
            set e_prev $error
        }
        set best_step $step
        set best_time [expr {$t_settled - $t_start}]
    }
    if {$best_time eq {}} {
        error "no complete $phase interval in the waveform table"
    }
    if {$best_step <= 0} {
        error "the output did not move in $phase"
    }
    return [list [expr {1e6 * $best_time}] $best_step]
}

# The row's figure is printed once for each phase, phase 1 first.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard settling {
        set table [waveform::read_table [post::table_path $::argv settling_waves.txt]]
        foreach phase {p1 p2} {
            lassign [settling::phase_time $table $phase] time_us step
            puts [format "time_us = %.6g" $time_us]
            puts [format "step_%s_v = %.6g" $phase $step]
        }
    }
}
