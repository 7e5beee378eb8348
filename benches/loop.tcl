#!/usr/bin/env tclsh
# Loop bench: the 256-cycle transistor loop, its loop-filter check, and the model over the same cycles

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] loop_filter.tcl]
source [file join [file dirname [info script]] model_params.tcl]
source [file join [file dirname [info script]] model_run.tcl]

namespace eval loop {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cycles 256
    variable level 0.25
    # periods whose states are compared, two and a half cycles of the
    # ideal loop's 16-period pattern at this input
    variable compared 40
}

proc loop::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the loop bench runs under signoff"
    }
    return $::env($name)
}

# The run deck: signoff's header and netlists, then benches/loop.sp after its
# title line, with $ROOT spelt out as a deck run through signoff would have it.
# A parameter that the header sets (vin_cm from --at) replaces the deck's own
# default, because ngspice would take the later line.
proc loop::write_deck {path header netlist} {
    variable root
    set channel [open $header r]
    set given {}
    foreach {match name} [regexp -all -line -inline {^\.param\s+(\w+)\s*=} [read $channel]] {
        lappend given $name
    }
    close $channel
    set channel [open [file join $root benches loop.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel

    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+(\w+)\s*=} $line -> name] && $name in $given} {
            continue
        }
        lappend kept $line
    }
    set body [string map [list {$ROOT} $root] [join $kept "\n"]]

    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts -nonewline $channel $body
    close $channel
}

# Figures that the deck echoes, as a dict. Each must be there exactly once.
proc loop::read_figures {log names} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -line -inline "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "the loop run printed $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "unparsed $name in the loop run: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc loop::run_transistors {dir} {
    set deck [file join $dir loop_run.sp]
    set log [file join $dir loop_run.log]
    write_deck $deck [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& $log </dev/null} message]
    cd $here
    if {$failed} {
        error "ngspice stopped on the loop deck (see $log): $message"
    }
    return [read_figures $log {mean power_uw}]
}

# The model over the same cycles from reset, with its parameters from this
# corner's (and sample's) own block runs: its rows of d x1 x2, one a period.
# Devices make no noise in an ngspice transient, so the model's noise terms
# are switched off for this comparison (temperature zero removes its kT/C).
# Gain, bandwidth, slew and comparator offset stay. The decision that the
# register loads first is the comparator's on the cleared integrators, a tie
# that the offset figure cannot settle, so the model takes the transistors'
# first bit for it.
proc loop::model_rows {dir first_bit} {
    variable cycles
    variable level
    set params [model_params::derive [file join $dir blocks]]
    dict set params white_vrms 0.0
    dict set params flicker_v2 0.0
    dict set params temperature 0.0
    dict set params reset_decision [expr {$first_bit == 1 ? 1 : 0}]
    set folder [file join $dir model]
    set bits [model_run::bits $folder $params [model_run::seed] [dict create level $level] $cycles 1]
    set rows [model_run::read_states [file join $folder states.txt] $cycles]
    foreach bit $bits row $rows {
        if {$bit != [lindex $row 0]} {
            error "the model's state table and bitstream disagree"
        }
    }
    return $rows
}

# Model rows (d x1 x2) against transistor rows (d x1 x2 u, in units of the
# reference) over the same periods: how many bits differ, and the largest
# difference of x1 and of x2 over the first compared periods while the runs
# are in step. From the first differing bit on, charge balance moves x1 by
# 2 b1 and x2 by 2 b2 in that period, and the states then tell of that bit
# and not of the model.
proc loop::compare {model transistors} {
    variable compared
    if {[llength $model] == 0 || [llength $model] != [llength $transistors]} {
        error "the model has [llength $model] periods and the transistors [llength $transistors]"
    }
    set differ 0
    set in_step 0
    set worst 0.0
    foreach ours $model theirs $transistors {
        lassign $ours d x1 x2
        lassign $theirs d_t x1_t x2_t
        foreach value [list $d $x1 $x2 $d_t $x1_t $x2_t] {
            if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
                error "unparsed state '$value'"
            }
        }
        if {$d != $d_t} {
            incr differ
        }
        if {$differ == 0 && $in_step < $compared} {
            incr in_step
            set worst [expr {max($worst, abs($x1 - $x1_t), abs($x2 - $x2_t))}]
        }
    }
    if {$in_step == 0} {
        error "the runs part at the first period, so no states can be compared"
    }
    return [dict create bits_differ $differ state_error $worst in_step $in_step]
}

# Mean of the d column of state rows
proc loop::rows_mean {rows} {
    return [model_run::mean [lmap row $rows {lindex $row 0}]]
}

# Model against transistors, as a distance: the row holds it at 0.01 or less.
proc loop::gap {transistor_mean model_mean} {
    foreach value [list $transistor_mean $model_mean] {
        if {![string is double -strict $value] || [catch {expr {abs($value) <= 1.0}} inside] || !$inside} {
            error "a bitstream mean of '$value' is not a mean of +-1 bits"
        }
    }
    return [expr {abs($transistor_mean - $model_mean)}]
}

# Every figure of the bench from the deck's figures, its state rows and the
# model's rows
proc loop::figures {figures states model} {
    variable cycles
    if {[llength $states] != $cycles} {
        error "the loop run recorded [llength $states] periods, $cycles expected"
    }
    if {abs([rows_mean $states] - [dict get $figures mean]) > 1e-5} {
        error "the loop run's state table and its mean disagree"
    }
    dict set figures filter_error [loop_filter::worst_residual $states]
    set model_mean [rows_mean $model]
    dict set figures model_mean $model_mean
    dict set figures model_gap [gap [dict get $figures mean] $model_mean]
    return [dict merge $figures [compare $model $states]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard loop {
        set dir [loop::env SIGNOFF_DIR]
        set figures [loop::run_transistors $dir]
        set states [loop_filter::read_states [file join $dir loop_states.txt]]
        set model [loop::model_rows $dir [lindex $states 0 0]]
        post::print [loop::figures $figures $states $model]
    }
}
