#!/usr/bin/env tclsh
# Loop-filter check of Serapha3's transistor loop against its loop equations

source [file join [file dirname [info script]] .. post.tcl]

namespace eval loop_filter3 {
    variable a1 0.25
    variable b1 0.25
    variable a2 0.125
    variable b2 0.125
    variable a3 0.5
    variable b3 0.5
    variable first 1
    variable count 32
}

# Reads the state table that benches/serapha3/loop.sp writes: a header, then
# n d x1 x2 x3 u vref. Returns rows of d x1 x2 x3 u in units of the reference.
proc loop_filter3::read_states {path} {
    if {![file readable $path]} {
        error "no state table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "n d x1 x2 x3 u vref"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 7} {
            error "unparsed line in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "unparsed value in $path: $line"
            }
        }
        lassign $line n d x1 x2 x3 u vref
        if {$d != 1 && $d != -1} {
            error "bit is not +-1 in $path: $line"
        }
        if {$vref <= 0} {
            error "reference is not positive in $path: $line"
        }
        lappend rows [list $d [expr {$x1 / $vref}] [expr {$x2 / $vref}] [expr {$x3 / $vref}] [expr {$u / $vref}]]
    }
    return $rows
}

# Largest one-step residual, in units of the reference, of
#   x3[n] = x3[n-1] + a3 x2[n-1] - b3 d[n]   (phase 1)
#   x1[n] = x1[n-1] + a1 u[n]    - b1 d[n]   (phase 2)
#   x2[n] = x2[n-1] + a2 x1[n]   - b2 d[n]   (phase 3)
# over count periods starting at first, each step from the measured states.
proc loop_filter3::worst_residual {rows} {
    variable a1
    variable b1
    variable a2
    variable b2
    variable a3
    variable b3
    variable first
    variable count
    if {$first < 1 || [llength $rows] < $first + $count} {
        error "state table holds [llength $rows] periods, the check needs [expr {$first + $count}]"
    }
    set worst 0.0
    for {set n $first} {$n < $first + $count} {incr n} {
        lassign [lindex $rows [expr {$n - 1}]] d_prev x1_prev x2_prev x3_prev
        lassign [lindex $rows $n] d x1 x2 x3 u
        set r3 [expr {$x3 - $x3_prev - $a3 * $x2_prev + $b3 * $d}]
        set r1 [expr {$x1 - $x1_prev - $a1 * $u + $b1 * $d}]
        set r2 [expr {$x2 - $x2_prev - $a2 * $x1 + $b2 * $d}]
        set worst [expr {max($worst, abs($r1), abs($r2), abs($r3))}]
    }
    return $worst
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard loop_filter {
        set path [post::table_path $::argv loop_states.txt]
        post::print [dict create filter_error [loop_filter3::worst_residual [loop_filter3::read_states $path]]]
    }
}
