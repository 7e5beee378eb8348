#!/usr/bin/env tclsh
# Model bench: block runs at the corner, then the model's SNDR for a 100 Hz sine

set here [file dirname [info script]]
source [file join $here .. benches post.tcl]
source [file join $here params.tcl]
source [file join $here run.tcl]
source [file join $here spectrum.tcl]
source [file join $here filter.tcl]

namespace eval model_bench {
    variable fs 100e3
    variable samples 65536
    variable amplitude 0.30
    variable frequency 100.0
    variable band {0.5 390.0}
}

post::guard model {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    puts [model_params::source_line]

    lassign [model_params::derive_all [file join $folder blocks]] params sources
    post::print $sources

    # full precision, so that a later model run from this log repeats this one
    dict for {name value} $params {
        puts [format "%s = %.17g" $name $value]
    }

    # the ideal loop filter against L(z)
    set rows [model_filter::simulate [file join $folder filter]]
    post::print [dict create impulse_error [model_filter::worst_error $rows]]

    set bits [model_run::bits [file join $folder sine] $params [model_run::seed] \
        [dict create amplitude $model_bench::amplitude frequency $model_bench::frequency] \
        $model_bench::samples 0]
    set result [spectrum::sndr $bits $model_bench::fs {*}$model_bench::band $model_bench::frequency]
    post::print [dict create sndr_db [dict get $result sndr_db] \
        signal_hz [dict get $result signal_hz]]
}
