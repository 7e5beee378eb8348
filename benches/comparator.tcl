#!/usr/bin/env tclsh
# Hold margin at precharge from the comparator bench's tables

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] post.tcl]

namespace eval comparator {
    variable decisions 10
    variable common_modes 3
    variable lead 50e-9
    variable tail 1e-6
}

# Input of an output buffer at which its output crosses half its high level,
# from the DC sweep with both StrongARM outputs forced together.
proc comparator::trip_point {table output} {
    if {[lindex [dict keys $table] 0] ne "v-sweep"} {
        error "the trip table is not a DC sweep"
    }
    set forced [waveform::column $table forced]
    set values [waveform::column $table $output]
    set level [expr {[waveform::peak $values] / 2.0}]
    set crossings [waveform::crossings $forced $values $level fall]
    if {[llength $crossings] != 1} {
        error "$output crosses half its high level [llength $crossings] times in the sweep, not once"
    }
    return [lindex $crossings 0]
}

# Lowest value of the held side, the StrongARM output left high by the
# decision, from 50 ns before each strobe falls to 50 ns before the next
# strobe or to the end of the table. Returns a list of {side dip} pairs, side
# outp or outn. The next evaluation pulls both outputs down before the strobe
# is halfway up, so the window must close ahead of that edge.
proc comparator::hold_dips {table} {
    variable decisions
    variable lead
    variable tail
    set time [waveform::column $table time]
    set strobe [waveform::column $table strobe]
    set outp [waveform::column $table outp]
    set outn [waveform::column $table outn]
    set level [expr {[waveform::peak $strobe] / 2.0}]
    set falls [waveform::crossings $time $strobe $level fall]
    set rises [waveform::crossings $time $strobe $level rise]
    if {[llength $falls] != $decisions} {
        error "[llength $falls] strobe falling edges in the table, not $decisions"
    }

    set dips {}
    foreach t_fall $falls {
        set t_from [expr {$t_fall - $lead}]
        if {[catch {waveform::next_after $rises $t_fall "strobe"} t_to]} {
            set t_to [lindex $time end]
        } else {
            set t_to [expr {$t_to - $lead}]
        }
        if {$t_to < $t_fall + $tail} {
            error "less than [format %.3g $tail] s of precharge after the strobe falls at [format %.4g $t_fall] s"
        }
        set high_p [waveform::value_at $time $outp $t_from]
        set high_n [waveform::value_at $time $outn $t_from]
        if {abs($high_p - $high_n) < $level} {
            error "no decision held as the strobe falls at [format %.4g $t_fall] s"
        }
        if {$high_p > $high_n} {
            set side outp
            set values $outp
        } else {
            set side outn
            set values $outn
        }
        set dip {}
        foreach t $time v $values {
            if {$t < $t_from} {
                continue
            }
            if {$t > $t_to} {
                break
            }
            if {$dip eq {} || $v < $dip} {
                set dip $v
            }
        }
        lappend dips [list $side $dip]
    }
    return $dips
}

# Smallest distance (mV) of any dip above its buffer's trip point. OUTP
# drives the buffer to RESETN and OUTN the one to SETN.
proc comparator::hold_margin {hold_tables trip_table} {
    variable common_modes
    if {[llength $hold_tables] != $common_modes} {
        error "[llength $hold_tables] precharge tables, not $common_modes"
    }
    set trip [dict create \
        outp [trip_point $trip_table resetn] \
        outn [trip_point $trip_table setn]]
    set margin {}
    foreach table $hold_tables {
        foreach pair [hold_dips $table] {
            lassign $pair side dip
            set candidate [expr {$dip - [dict get $trip $side]}]
            if {$margin eq {} || $candidate < $margin} {
                set margin $candidate
            }
        }
    }
    return [dict create hold_margin_mv [expr {1e3 * $margin}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard comparator {
        if {[llength $::argv] > 0} {
            set paths [lrange $::argv 0 end-1]
            set trip_path [lindex $::argv end]
        } else {
            set paths {}
            for {set run 1} {$run <= $comparator::common_modes} {incr run} {
                lappend paths [post::table_path {} comparator_hold_$run.txt]
            }
            set trip_path [post::table_path {} comparator_trip.txt]
        }
        set tables {}
        foreach path $paths {
            lappend tables [waveform::read_table $path]
        }
        post::print [comparator::hold_margin $tables [waveform::read_table $trip_path]]
    }
}
