#!/usr/bin/env tclsh
# Serapha3 loop bench: the 256-cycle transistor loop, its loop-filter check, and the model over the same cycles

source [file join [file dirname [info script]] .. loop.tcl]
source [file join [file dirname [info script]] loop_filter.tcl]
source [file join [file dirname [info script]] .. .. model params3.tcl]
source [file join [file dirname [info script]] .. .. model run3.tcl]

namespace eval loop3 {
    variable cycles 256
    variable deck benches/serapha3/loop.sp
    # The variant's comparison figures are printed and not judged yet: the
    # model document argues their limit for Serapha's two states only. The
    # tie band is that of Serapha's state_error row.
    variable config signoff/serapha.toml
}

proc loop3::run_transistors {dir} {
    variable deck
    set run_deck [file join $dir loop_run.sp]
    set log [file join $dir loop_run.log]
    loop::write_deck $run_deck [loop::env SIGNOFF_HEADER] [loop::env SIGNOFF_NETLIST] $deck
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $run_deck >& $log </dev/null} message]
    cd $here
    if {$failed} {
        error "ngspice stopped on the loop deck (see $log): $message"
    }
    return [loop::read_figures $log {mean power_uw}]
}

# Every figure of the bench from the deck's figures, its state rows, the
# stepped model and the free-running model
proc loop3::figures {figures states steps free tie} {
    variable cycles
    if {[llength $states] != $cycles} {
        error "the loop run recorded [llength $states] periods, $cycles expected"
    }
    if {abs([loop::rows_mean $states] - [dict get $figures mean]) > 1e-5} {
        error "the loop run's state table and its mean disagree"
    }
    if {[llength $free] != $cycles || [lindex $free 0 0] != [lindex $states 0 0]} {
        error "the free-running model does not start from the transistors' first bit"
    }
    dict set figures filter_error [loop_filter3::worst_residual $states]
    set model_mean [loop::rows_mean $free]
    dict set figures model_mean $model_mean
    dict set figures model_gap [loop::gap [dict get $figures mean] $model_mean]
    return [dict merge $figures [loop::compare $steps $states $tie]]
}

proc loop3::judge {figures states params out} {
    variable config
    set steps [model_run3::steps [file join $out model_steps] $params $states 1]
    set free [model_run3::steps [file join $out model_free] $params $states 0]
    return [figures $figures $states $steps $free [loop::tie_band [file join $loop::root $config]]]
}

# The comparison alone, on a finished run, with any model parameters given
# as name value pairs in place of the derived ones
proc loop3::rerun {run out overrides} {
    set figures [loop::read_figures [file join $run loop_run.log] {mean power_uw}]
    set states [loop_filter3::read_states [file join $run loop_states.txt]]
    set params [loop::quiet [lindex [model_params3::from_blocks [file join $run blocks] [file join $run cells.spice]] 0]]
    foreach {name value} $overrides {
        if {![dict exists $params $name]} {
            error "unknown model parameter $name"
        }
        dict set params $name $value
    }
    return [judge $figures $states $params $out]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard loop {
        if {[llength $::argv] >= 2} {
            if {[llength $::argv] % 2} {
                error "usage: tclsh benches/serapha3/loop.tcl \[RUN_FOLDER OUT_FOLDER \[NAME VALUE ...\]\]"
            }
            post::print [loop3::rerun [lindex $::argv 0] [lindex $::argv 1] [lrange $::argv 2 end]]
            exit 0
        }
        set dir [loop::env SIGNOFF_DIR]
        loop::tie_band [file join $loop::root $loop3::config]
        set figures [loop3::run_transistors $dir]
        set states [loop_filter3::read_states [file join $dir loop_states.txt]]
        set params [loop::quiet [lindex [model_params3::derive_all [file join $dir blocks]] 0]]
        post::print [loop3::judge $figures $states $params $dir]
    }
}
