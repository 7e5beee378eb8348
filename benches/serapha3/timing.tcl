#!/usr/bin/env tclsh
# Serapha3 clock timing and ring start-up figures from the timing bench's waveform tables

source [file join [file dirname [info script]] .. waveform.tcl]
source [file join [file dirname [info script]] .. post.tcl]

namespace eval timing3 {
    # ring states at power-up, as bits Q1 Q2 Q3
    variable states {000 100 010 110 001 101 011 111}
}

# Half the CLK swing, the threshold of every logic edge.
proc timing3::level {table} {
    set level [expr {[waveform::peak [waveform::column $table clk]] / 2.0}]
    if {$level <= 0} {
        error "CLK never rises in the waveform table"
    }
    return $level
}

# Last element of a sorted list that is less than t, or {}.
proc timing3::last_before {events t} {
    set result {}
    foreach event $events {
        if {$event >= $t} {
            break
        }
        set result $event
    }
    return $result
}

proc timing3::both_edges {time values level} {
    return [lsort -real [concat \
        [waveform::crossings $time $values $level rise] \
        [waveform::crossings $time $values $level fall]]]
}

# Worst (smallest) figures of the loaded generator. The comparator input
# (cmp) changes sign each period and the latch starts at 0, so every strobe
# must flip the latch, and every register load after the first strobe must
# flip DOUT.
proc timing3::figures {table} {
    set time [waveform::column $table time]
    set t_end [lindex $time end]
    set level [level $table]
    set edges [dict create]
    foreach name {clk p1 p2 p3 p1e p2e p3e load sclk} {
        set values [waveform::column $table $name]
        dict set edges $name rise [waveform::crossings $time $values $level rise]
        dict set edges $name fall [waveform::crossings $time $values $level fall]
    }
    set dout_edges [both_edges $time [waveform::column $table dout] $level]
    set q_edges [both_edges $time [waveform::column $table q] $level]

    # gap after each late phase, and its early phase's lead
    set gaps {}
    set leads {}
    foreach {phase next} {p1 p2 p2 p3 p3 p1} {
        set count 0
        foreach t_fall [dict get $edges $phase fall] {
            set rises {}
            foreach name [list $next ${next}e] {
                foreach t_rise [dict get $edges $name rise] {
                    if {$t_rise > $t_fall} {
                        lappend rises $t_rise
                        break
                    }
                }
            }
            if {[llength $rises] == 2} {
                lappend gaps [expr {min([lindex $rises 0], [lindex $rises 1]) - $t_fall}]
                incr count
            }
            # the nearest early edge, so an early phase that falls late reads negative
            set lead {}
            foreach t_early [dict get $edges ${phase}e fall] {
                set candidate [expr {$t_fall - $t_early}]
                if {$lead eq {} || abs($candidate) < abs($lead)} {
                    set lead $candidate
                }
            }
            if {$lead ne {}} {
                lappend leads $lead
            }
        }
        if {$count == 0} {
            error "no gap after late phase [string index $phase 1] falls"
        }
    }

    # register load after late phase 3, against late phase 1 rising
    set strobes [dict get $edges p1e fall]
    if {![llength $strobes]} {
        error "early phase 1 never falls"
    }
    set loads {}
    foreach t_load [dict get $edges load rise] {
        if {$t_load > [lindex $strobes 0]} {
            lappend loads $t_load
        }
    }
    set dac_margins {}
    foreach t_load $loads t_next_load [concat [lrange $loads 1 end] $t_end] {
        set t_phase3 [last_before [dict get $edges p3 fall] $t_load]
        set t_phase1 [last_before [dict get $edges p1 rise] $t_load]
        if {$t_phase3 eq {} || ($t_phase1 ne {} && $t_phase1 > $t_phase3)} {
            error "the register load at [format %.4g $t_load] s does not follow late phase 3 falling"
        }
        set t_close [waveform::next_after [dict get $edges p1 rise] $t_load "late phase 1 rising edge"]
        set t_dout [waveform::next_after $dout_edges $t_load "DOUT change"]
        if {$t_dout > $t_next_load} {
            error "DOUT did not change after the register load at [format %.4g $t_load] s"
        }
        # The decimator samples DOUT as SCLK rises, so SCLK must rise at the
        # CLK edge that starts this phase 1, ahead of DOUT.
        set t_edge [last_before [dict get $edges clk rise] $t_dout]
        set t_sclk [last_before [dict get $edges sclk rise] $t_dout]
        if {$t_edge eq {} || $t_sclk eq {} || $t_sclk < $t_edge} {
            error "SCLK did not rise between the CLK edge and the DOUT change at [format %.4g $t_dout] s"
        }
        lappend dac_margins [expr {$t_close - $t_dout}]
    }

    # decision after the strobe, against early phase 2 rising
    # The OTA must hold 1 mV, to within 0.25 mV, at every strobe.
    set input [waveform::column $table cmp]
    foreach t_strobe $strobes {
        set value [waveform::value_at $time $input $t_strobe]
        if {abs(abs($value) - 1e-3) > 0.25e-3} {
            error "comparator input of [format %.3g $value] V at the strobe at [format %.4g $t_strobe] s, not 1 mV"
        }
    }
    set decide_margins {}
    foreach t_strobe $strobes t_next_strobe [concat [lrange $strobes 1 end] $t_end] {
        set t_window [waveform::next_after [dict get $edges p2e rise] $t_strobe "early phase 2 rising edge"]
        set t_decision [waveform::next_after $q_edges $t_strobe "comparator decision"]
        if {$t_decision > $t_next_strobe} {
            error "the comparator did not flip after the strobe at [format %.4g $t_strobe] s"
        }
        lappend decide_margins [expr {$t_window - $t_decision}]
    }

    foreach {name values} [list gaps $gaps leads $leads "DAC loads" $dac_margins decisions $decide_margins] {
        if {[llength $values] < 2} {
            error "fewer than two complete $name in the waveform table"
        }
    }
    return [dict create \
        gap_ns [expr {1e9 * [tcl::mathfunc::min {*}$gaps]}] \
        lead_ns [expr {1e9 * [tcl::mathfunc::min {*}$leads]}] \
        dac_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$dac_margins]}] \
        decide_margin_ns [expr {1e9 * [tcl::mathfunc::min {*}$decide_margins]}]]
}

# The late phase that runs in each CLK period, or 0 where none, more than
# one, or two at once. Period 0 runs from power-up to the first rising CLK
# edge. A phase counts if it is high after the first quarter of the period,
# by which time the previous one has fallen; two phases high together count
# anywhere in the period.
proc timing3::period_phases {time phases bounds level} {
    set count [expr {[llength $bounds] - 1}]
    set seen [lrepeat $count {}]
    set overlap [lrepeat $count 0]
    set period 0
    set start [lindex $bounds 0]
    set end [lindex $bounds 1]
    foreach t $time v1 [lindex $phases 0] v2 [lindex $phases 1] v3 [lindex $phases 2] {
        while {$t > $end && $period < $count} {
            incr period
            if {$period < $count} {
                set start $end
                set end [lindex $bounds [expr {$period + 1}]]
            }
        }
        if {$period >= $count} {
            break
        }
        set high {}
        foreach k {1 2 3} value [list $v1 $v2 $v3] {
            if {$value > $level} {
                lappend high $k
            }
        }
        if {[llength $high] > 1} {
            lset overlap $period 1
        }
        if {$t >= $start + ($end - $start) / 4.0} {
            lset seen $period [lsort -unique [concat [lindex $seen $period] $high]]
        }
    }
    set result {}
    foreach high $seen bad $overlap {
        lappend result [expr {!$bad && [llength $high] == 1 ? $high : 0}]
    }
    return $result
}

# CLK periods before the phases run one-hot in the order 1, 2, 3 to the end,
# and the periods from the third on that break that order.
proc timing3::ring_count {codes} {
    set count [llength $codes]
    set settled $count
    if {[lindex $codes end] != 0} {
        set settled [expr {$count - 1}]
        for {set c [expr {$count - 2}]} {$c >= 0} {incr c -1} {
            set code [lindex $codes $c]
            if {$code == 0 || [lindex $codes [expr {$c + 1}]] != $code % 3 + 1} {
                break
            }
            set settled $c
        }
    }
    set errors 0
    for {set c 2} {$c < $count} {incr c} {
        set code [lindex $codes $c]
        set previous [lindex $codes [expr {$c - 1}]]
        if {$code == 0 || ($previous != 0 && $code != $previous % 3 + 1)} {
            incr errors
        }
    }
    return [list $settled $errors]
}

# Ring figures over the generators started from every power-up state.
proc timing3::ring {table} {
    variable states
    set time [waveform::column $table time]
    set level [level $table]
    set bounds [concat [lindex $time 0] \
        [waveform::crossings $time [waveform::column $table clk] $level rise]]
    if {[llength $bounds] < 7} {
        error "fewer than six CLK periods in the ring table"
    }
    set worst 0
    set errors 0
    foreach state $states {
        set phases {}
        foreach k {1 2 3} {
            lappend phases [waveform::column $table p${k}_$state]
        }
        lassign [ring_count [period_phases $time $phases $bounds $level]] settled count
        set worst [expr {max($worst, $settled)}]
        incr errors $count
    }
    return [dict create ring_clocks $worst ring_errors $errors]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard timing {
        if {[llength $::argv] == 2} {
            lassign $::argv waves ring
        } elseif {[llength $::argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
            set waves [file join $::env(SIGNOFF_DIR) timing_waves.txt]
            set ring [file join $::env(SIGNOFF_DIR) timing_ring.txt]
        } else {
            error "usage: [file tail $::argv0] WAVES RING"
        }
        post::print [timing3::figures [waveform::read_table $waves]]
        post::print [timing3::ring [waveform::read_table $ring]]
    }
}
