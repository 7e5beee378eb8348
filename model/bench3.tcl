#!/usr/bin/env tclsh
# Serapha3 model bench: block runs at the corner, then the model's SNDR, DC range and overload

set here [file dirname [info script]]
source [file join $here .. benches post.tcl]
source [file join $here params3.tcl]
source [file join $here run3.tcl]
source [file join $here spectrum.tcl]
source [file join $here filter3.tcl]

namespace eval model_bench3 {
    variable fs 100e3
    variable samples 65536
    variable amplitude 0.30
    variable frequency 100.0
    variable band {0.5 390.0}
    # overload: 0.9 from reset, back to 0.3 at period 1024
    variable overload {level 0.9 level_after 0.3 step_at 1024}
    variable overload_periods 4096
}

post::guard model {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    puts [model_params::source_line]

    lassign [model_params3::derive_all [file join $folder blocks]] params sources
    post::print $sources

    # full precision, so that a later model run from this log repeats this one
    dict for {name value} $params {
        puts [format "%s = %.17g" $name $value]
    }

    # the ideal loop filter against L3(z)
    set rows [model_filter3::simulate [file join $folder filter]]
    post::print [dict create impulse_error [model_filter3::worst_error $rows]]

    set seed [model_run::seed]
    set bits [model_run3::bits [file join $folder sine] $params $seed \
        [dict create amplitude $model_bench3::amplitude frequency $model_bench3::frequency] \
        $model_bench3::samples 0]
    set result [spectrum::sndr $bits $model_bench3::fs {*}$model_bench3::band $model_bench3::frequency]
    post::print [dict create sndr_db [dict get $result sndr_db] \
        signal_hz [dict get $result signal_hz]]

    # stable DC range from reset, 0 to 0.9 in steps of 0.01 of either sign
    set table [model_run3::range [file join $folder range] $params $seed]
    post::print [dict create stable_dc [model_run3::stable_range $table]]

    set count $model_bench3::overload_periods
    set step [dict get $model_bench3::overload step_at]
    model_run3::bits [file join $folder overload] $params $seed $model_bench3::overload $count 1 $count
    set states [model_run3::read_states [file join $folder overload states.txt] $count]
    set periods [model_run3::recovery $states $step [dict get $model_bench3::overload level_after]]
    post::print [dict create overload_recovery_us [expr {$periods * 1e6 / $model_bench3::fs}]]
}
