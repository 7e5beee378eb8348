# Tests of Serapha3's loop-filter check
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches serapha3 loop_filter.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Runs the variant's loop equations from cleared integrators at a DC input u.
# With x1_late the second integrator takes x1[n-1] in place of x1[n];
# gain scales a3.
proc ideal_states3 {periods u {x1_late 0} {gain 1.0}} {
    set vref 0.6
    set x1 0.0
    set x2 0.0
    set x3 0.0
    set y -1
    set rows [list "n d x1 x2 x3 u vref"]
    for {set n 0} {$n < $periods} {incr n} {
        set d $y
        set x3 [expr {$x3 + $gain * 0.5 * $x2 - 0.5 * $d}]
        set y [expr {$x3 > 0 ? 1 : -1}]
        set x1_old $x1
        set x1 [expr {$x1 + 0.25 * $u - 0.25 * $d}]
        set x2 [expr {$x2 + 0.125 * ($x1_late ? $x1_old : $x1) - 0.125 * $d}]
        lappend rows [format "%d %d %.9g %.9g %.9g %.9g %.9g" $n $d \
            [expr {$x1 * $vref}] [expr {$x2 * $vref}] [expr {$x3 * $vref}] [expr {$u * $vref}] $vref]
    }
    return [join $rows "\n"]
}

proc residual {text} {
    loop_filter3::worst_residual [loop_filter3::read_states [write_case $text]]
}

test ideal-loop {the variant's loop equations leave no residual} -body {
    expr {[residual [ideal_states3 40 0.25]] < 1e-6}
} -result 1

# With x1[n-1] in place of x1[n] the second integrator's residual is
# a2 (x1[n] - x1[n-1]) = 0.125 * 0.25 (u - d), largest at d = -1: 0.0390625.
test late-x1 {the second integrator on last period's x1 shows} -body {
    format %.5f [residual [ideal_states3 40 0.25 1]]
} -result 0.03906

test doubled-a3 {a3 twice too large shows as a3 x2} -body {
    expr {[residual [ideal_states3 40 0.25 0 2.0]] > 0.01}
} -result 1

test inverted-bit {a bit of the wrong sign shows as twice b3} -body {
    set rows [split [ideal_states3 40 0.25] "\n"]
    set flipped [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row n d x1 x2 x3 u vref
        lappend flipped "$n [expr {-$d}] $x1 $x2 $x3 $u $vref"
    }
    format %.3f [residual [join $flipped "\n"]]
} -result 1.000

test swapped-states {x2 and x3 swapped in the table fail the check} -body {
    set rows [split [ideal_states3 40 0.25] "\n"]
    set swapped [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row n d x1 x2 x3 u vref
        lappend swapped "$n $d $x1 $x3 $x2 $u $vref"
    }
    expr {[residual [join $swapped "\n"]] > 0.05}
} -result 1

test serapha-header {Serapha's two-state table is refused} -body {
    residual "n d x1 x2 u vref\n0 1 0 0 0.15 0.6\n1 -1 0 0 0.15 0.6"
} -returnCodes error -match glob -result {unexpected header*}

test short-table {a table shorter than the check fails} -body {
    residual [ideal_states3 20 0.25]
} -returnCodes error -match glob -result {*needs 33}

test garbled-value {an unparsed value fails} -body {
    residual [string map {" 0.6\n1 " " 0.6\n1x "} [ideal_states3 40 0.25]]
} -returnCodes error -match glob -result {unparsed*}

test missing-table {no table fails} -body {
    loop_filter3::read_states /nonexistent/loop_states.txt
} -returnCodes error -match glob -result {no state table*}

cleanupTests
