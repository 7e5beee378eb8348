#!/usr/bin/env tclsh
# Loop bench: the 256-cycle transistor loop, its loop-filter check, and the model over the same cycles

source [file join [file dirname [info script]] post.tcl]
source [file join [file dirname [info script]] loop_filter.tcl]
source [file join [file dirname [info script]] .. model params.tcl]
source [file join [file dirname [info script]] .. model run.tcl]

namespace eval loop {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cycles 256
}

proc loop::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the loop bench runs under signoff"
    }
    return $::env($name)
}

# The run deck: signoff's header and netlists, then the loop deck (Serapha's
# benches/loop.sp unless given) after its title line, with $ROOT spelt out as a deck run through signoff would have it.
# A parameter that the header sets (vin_cm from --at) replaces the deck's own
# default, because ngspice would take the later line.
proc loop::write_deck {path header netlist {deck benches/loop.sp}} {
    variable root
    set channel [open $header r]
    set given {}
    foreach {match name} [regexp -all -line -inline {^\.param\s+(\w+)\s*=} [read $channel]] {
        lappend given $name
    }
    close $channel
    set channel [open [file join $root $deck] r]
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

# Model parameters with the noise terms off. Devices make no noise in an
# ngspice transient (temperature zero removes the kT/C). Gain, bandwidth,
# slew and comparator offset stay.
proc loop::quiet {params} {
    dict set params white_vrms 0.0
    dict set params flicker_v2 0.0
    dict set params temperature 0.0
    return $params
}

# The model's parameters from this corner's (and sample's) own block runs
proc loop::model_parameters {dir} {
    return [quiet [model_params::derive [file join $dir blocks]]]
}

# The limit of the state_error row in signoff/serapha.toml. A decision on a
# transistor x2 closer to zero than this is a tie that the model may decide
# either way, so bits_differ takes its band from the same figure.
proc loop::tie_band {{path {}}} {
    variable root
    if {$path eq {}} {
        set path [file join $root signoff serapha.toml]
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach block [split [string map {[[ \x01} $text] \x01] {
        if {[string match {spec]]*} $block] && [regexp -line {^name\s*=\s*"state_error"\s*$} $block]} {
            if {![regexp -line {^max\s*=\s*(\S+)\s*$} $block -> limit]} {
                error "the state_error row in $path has no max"
            }
            lappend found $limit
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] state_error rows, one expected"
    }
    set limit [lindex $found 0]
    if {![string is double -strict $limit] || !($limit > 0)} {
        error "the state_error limit '$limit' is not a positive number"
    }
    return $limit
}

# Model against transistors, one period at a time. steps are the model's rows
# (d, its states, y) stepped from the transistor rows (d, the same states, u,
# in units of the reference): d x1 x2 y for Serapha and d x1 x2 x3 y for
# Serapha3. Row n holds the model's states from the transistors' period n-1,
# and y its decision on the last state, the one that the comparator sees.
# state_error is the largest difference of any state from period 1 on. A
# decision of the model that differs from the transistors' next bit counts in
# bits_differ, unless the transistors' last state lies within tie of zero,
# where it counts as a tie.
proc loop::compare {steps transistors tie} {
    if {[llength $transistors] < 3 || [llength $steps] != [llength $transistors]} {
        error "the model has [llength $steps] periods and the transistors [llength $transistors]"
    }
    if {![string is double -strict $tie] || $tie < 0} {
        error "tie band '$tie' is not a distance"
    }
    set worst 0.0
    set worst_period 0
    set differ 0
    set ties 0
    set last [expr {[llength $transistors] - 1}]
    for {set n 0} {$n <= $last} {incr n} {
        set step [lindex $steps $n]
        set count [expr {[llength $step] - 2}]
        set d [lindex $step 0]
        set y [lindex $step end]
        set states [lrange $step 1 $count]
        set d_t [lindex $transistors $n 0]
        set states_t [lrange [lindex $transistors $n] 1 $count]
        foreach value [list $d $y $d_t {*}$states {*}$states_t] {
            if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
                error "unparsed state '$value' in period $n"
            }
        }
        if {$d != $d_t} {
            error "the model ran period $n with a bit of $d, the transistors with $d_t"
        }
        if {$n == 0} {
            continue
        }
        set error 0.0
        foreach state $states state_t $states_t {
            set error [expr {max($error, abs($state - $state_t))}]
        }
        if {$error > $worst} {
            set worst $error
            set worst_period $n
        }
        if {$n == $last} {
            continue
        }
        if {abs([lindex $states_t end]) <= $tie} {
            incr ties
        } elseif {$y != [lindex $transistors [expr {$n + 1}] 0]} {
            incr differ
        }
    }
    return [dict create bits_differ $differ ties $ties state_error $worst worst_period $worst_period]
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

# Every figure of the bench from the deck's figures, its state rows, the
# stepped model and the free-running model
proc loop::figures {figures states steps free tie} {
    variable cycles
    if {[llength $states] != $cycles} {
        error "the loop run recorded [llength $states] periods, $cycles expected"
    }
    if {abs([rows_mean $states] - [dict get $figures mean]) > 1e-5} {
        error "the loop run's state table and its mean disagree"
    }
    if {[llength $free] != $cycles || [lindex $free 0 0] != [lindex $states 0 0]} {
        error "the free-running model does not start from the transistors' first bit"
    }
    dict set figures filter_error [loop_filter::worst_residual $states]
    set model_mean [rows_mean $free]
    dict set figures model_mean $model_mean
    dict set figures model_gap [gap [dict get $figures mean] $model_mean]
    return [dict merge $figures [compare $steps $states $tie]]
}

# The comparison alone, on a finished run: its deck's figures, state table,
# block runs and netlist, with any model parameters given as name value
# pairs in place of the derived ones. Its own files go to out.
proc loop::rerun {run out overrides} {
    set figures [read_figures [file join $run loop_run.log] {mean power_uw}]
    set states [loop_filter::read_states [file join $run loop_states.txt]]
    set params [quiet [lindex [model_params::from_blocks [file join $run blocks] [file join $run cells.spice]] 0]]
    foreach {name value} $overrides {
        if {![dict exists $params $name]} {
            error "unknown model parameter $name"
        }
        dict set params $name $value
    }
    return [judge $figures $states $params $out]
}

# The model stepped from the transistors' states and run free from their
# first period, in folders under out, and every figure of the bench
proc loop::judge {figures states params out} {
    set steps [model_run::steps [file join $out model_steps] $params $states 1]
    set free [model_run::steps [file join $out model_free] $params $states 0]
    return [figures $figures $states $steps $free [tie_band]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard loop {
        if {[llength $::argv] >= 2} {
            if {[llength $::argv] % 2} {
                error "usage: tclsh benches/loop.tcl \[RUN_FOLDER OUT_FOLDER \[NAME VALUE ...\]\]"
            }
            post::print [loop::rerun [lindex $::argv 0] [lindex $::argv 1] [lrange $::argv 2 end]]
            exit 0
        }
        set dir [loop::env SIGNOFF_DIR]
        # the row's limit is read before the long run, so a bad row fails at once
        loop::tie_band
        set figures [loop::run_transistors $dir]
        set states [loop_filter::read_states [file join $dir loop_states.txt]]
        set params [loop::model_parameters $dir]
        post::print [loop::judge $figures $states $params $dir]
    }
}
