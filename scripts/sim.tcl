#!/usr/bin/env tclsh
# One bench at one corner through signoff, while designing

source [file join [file dirname [info script]] .. benches loop.tcl]

namespace eval sim {}

# The line that make loop prints, from the loop bench's own log
proc sim::loop_summary {log corner minutes} {
    set figures [loop::read_figures $log {mean power_uw}]
    return [format "loop at %s: mean %.4f, power %.2f uW, run time %.1f min" \
        $corner [dict get $figures mean] [dict get $figures power_uw] $minutes]
}

# Serapha's runs go to build/sim_BENCH_CORNER, another configuration's to
# build/sim_NAME_BENCH_CORNER.
proc sim::folder {config bench corner} {
    set name [file rootname [file tail $config]]
    if {$name eq "serapha"} {
        return [file join build sim_${bench}_$corner]
    }
    return [file join build sim_${name}_${bench}_$corner]
}

proc sim::run {bench corner {config signoff/serapha.toml}} {
    if {![file readable $config]} {
        error "no configuration $config"
    }
    set out [folder $config $bench $corner]

    # Rows with mismatch samples are left out, so this is the one nominal run.
    set start [clock milliseconds]
    set failed [catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $out >@stdout 2>@stderr}]
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    if {$bench eq "loop"} {
        puts [loop_summary [file join $out spec loop $corner loop_run.log] $corner $minutes]
    } else {
        puts [format "%s at %s: run time %.1f min" $bench $corner $minutes]
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: sim.tcl BENCH CORNER ?CONFIG?"
        exit 2
    }
    if {[catch {sim::run {*}$argv} failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}
