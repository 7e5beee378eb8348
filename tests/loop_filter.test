# Tests of the loop-filter check
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches loop_filter.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Runs the loop equations from cleared integrators at a DC input u.
# slip moves the first integrator's bit from d[n] to y[n], the timing of the
# reference paper's loop; gain scales a1.
proc ideal_states {periods u {slip 0} {gain 1.0}} {
    set vref 0.6
    set x1 0.0
    set x2 0.0
    set y -1
    set d -1
    set rows [list "n d x1 x2 u vref"]
    for {set n 0} {$n < $periods} {incr n} {
        set d $y
        set x2 [expr {$x2 + 0.125 * $x1 - 0.125 * $d}]
        set y [expr {$x2 > 0 ? 1 : -1}]
        set d1 [expr {$slip ? $y : $d}]
        set x1 [expr {$x1 + $gain * 0.25 * $u - 0.25 * $d1}]
        lappend rows [format "%d %d %.9g %.9g %.9g %.9g" $n $d \
            [expr {$x1 * $vref}] [expr {$x2 * $vref}] [expr {$u * $vref}] $vref]
    }
    return [join $rows "\n"]
}

test ideal-loop {the specified loop leaves no residual} -body {
    set path [write_case [ideal_states 40 0.25]]
    expr {[loop_filter::worst_residual [loop_filter::read_states $path]] < 1e-6}
} -result 1

test slipped-dac {the reference paper's timing shows as half a reference} -body {
    set path [write_case [ideal_states 40 0.25 1]]
    format %.3f [loop_filter::worst_residual [loop_filter::read_states $path]]
} -result 0.500

test doubled-input-gain {a1 twice too large shows as a1 u} -body {
    set path [write_case [ideal_states 40 0.25 0 2.0]]
    format %.4f [loop_filter::worst_residual [loop_filter::read_states $path]]
} -result 0.0625

test inverted-bit {a bit of the wrong sign shows as twice b1} -body {
    set rows [split [ideal_states 40 0.25] "\n"]
    set flipped [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row n d x1 x2 u vref
        lappend flipped "$n [expr {-$d}] $x1 $x2 $u $vref"
    }
    set path [write_case [join $flipped "\n"]]
    format %.3f [loop_filter::worst_residual [loop_filter::read_states $path]]
} -result 0.500

test swapped-states {x1 and x2 swapped is caught} -body {
    set rows [split [ideal_states 40 0.25] "\n"]
    set swapped [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row n d x1 x2 u vref
        lappend swapped "$n $d $x2 $x1 $u $vref"
    }
    set path [write_case [join $swapped "\n"]]
    expr {[loop_filter::worst_residual [loop_filter::read_states $path]] > 0.1}
} -result 1

test missing-table {a missing table fails} -body {
    loop_filter::read_states [file join [temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result {no state table*}

test garbled-line {a garbled line fails} -body {
    set path [write_case "n d x1 x2 u vref\n0 -1 0.1 0.2 0.15 0.6\n1 -1 nan? 0.2 0.15 0.6"]
    loop_filter::read_states $path
} -returnCodes error -match glob -result {unparsed value*}

test short-table {too few periods fail} -body {
    set path [write_case [ideal_states 10 0.25]]
    loop_filter::worst_residual [loop_filter::read_states $path]
} -returnCodes error -match glob -result {state table holds 10 periods*}

test wrong-header {a table of another layout fails} -body {
    set path [write_case "n x1 x2 d u vref\n0 0.1 0.2 -1 0.15 0.6"]
    loop_filter::read_states $path
} -returnCodes error -match glob -result {unexpected header*}

cleanupTests
