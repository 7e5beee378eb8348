#!/usr/bin/env tclsh
# Clock timing figures from the timing bench's waveform table

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval timing {}

# Worst (smallest) figures over every complete period of the table. The
# comparator input (cmp) changes sign each period, so every strobe after the
# first must flip the latch, and every register load after the first must
# flip DOUT.
proc timing::figures {table} {
    set time [waveform::column $table time]
    set edges [dict create]
    set level [expr {[waveform::peak [waveform::column $table p1]] / 2.0}]
    foreach name {p1 p2 p1e p2e} {
        set values [waveform::column $table $name]
        dict set edges $name rise [waveform::crossings $time $values $level rise]
        dict set edges $name fall [waveform::crossings $time $values $level fall]
    }
    set dout_values [waveform::column $table dout]
    set dout_edges [lsort -real [concat \
        [waveform::crossings $time $dout_values $level rise] \
        [waveform::crossings $time $dout_values $level fall]]]
    set q_values [waveform::column $table q]
    set q_edges [lsort -real [concat \
        [waveform::crossings $time $q_values $level rise] \
        [waveform::crossings $time $q_values $level fall]]]

    set gaps {}
    set leads {}
    foreach {phase other} {p1 p2 p2 p1} {
        foreach t_fall [dict get $edges $phase fall] {
            set next {}
            foreach name [list $other ${other}e] {
                foreach t_rise [dict get $edges $name rise] {
                    if {$t_rise > $t_fall} {
                        lappend next $t_rise
                        break
                    }
                }
            }
            if {[llength $next] == 2} {
                lappend gaps [expr {min([lindex $next 0], [lindex $next 1]) - $t_fall}]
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
    }

    # register load as late phase 2 falls, against late phase 1 rising
    set dac_margins {}
    set loads [dict get $edges p2 fall]
    for {set i 1} {$i < [llength $loads] - 1} {incr i} {
        set t_load [lindex $loads $i]
        set t_next_load [lindex $loads [expr {$i + 1}]]
        set t_close [waveform::next_after [dict get $edges p1 rise] $t_load "late phase 1 rising edge"]
        set t_dout [waveform::next_after $dout_edges $t_load "DOUT change"]
        if {$t_dout > $t_next_load} {
            error "DOUT did not change after the register load at [format %.4g $t_load] s"
        }
        lappend dac_margins [expr {$t_close - $t_dout}]
    }

    # decision after the strobe, against early phase 2 rising
    set decide_margins {}
    set strobes [dict get $edges p1e fall]

    # The OTA must hold 1 mV, to within 0.25 mV, at every strobe.
    set input [waveform::column $table cmp]
    foreach t_strobe $strobes {
        set value [waveform::value_at $time $input $t_strobe]
        if {abs(abs($value) - 1e-3) > 0.25e-3} {
            error "comparator input of [format %.3g $value] V at the strobe at [format %.4g $t_strobe] s, not 1 mV"
        }
    }
    for {set i 1} {$i < [llength $strobes] - 1} {incr i} {
        set t_strobe [lindex $strobes $i]
        set t_next_strobe [lindex $strobes [expr {$i + 1}]]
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

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard timing {
        set path [post::table_path $::argv timing_waves.txt]
        post::print [timing::figures [waveform::read_table $path]]
    }
}
