# Tests of Serapha3's loop bench: the stepped model and the comparison
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches serapha3 loop.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# The variant's loop equations from cleared integrators at a DC input u, as
# rows of d x1 x2 x3 u in units of the reference
proc ideal_rows {periods u} {
    set x1 0.0
    set x2 0.0
    set x3 0.0
    set y -1
    set rows {}
    for {set n 0} {$n < $periods} {incr n} {
        set d $y
        set x3 [expr {$x3 + 0.5 * $x2 - 0.5 * $d}]
        set y [expr {$x3 > 0 ? 1 : -1}]
        set x1 [expr {$x1 + 0.25 * $u - 0.25 * $d}]
        set x2 [expr {$x2 + 0.125 * $x1 - 0.125 * $d}]
        lappend rows [list $d $x1 $x2 $x3 $u]
    }
    return $rows
}

# the model's rows for a record: states as given, decision on x3
proc echo_rows {rows} {
    lmap row $rows {
        lassign $row d x1 x2 x3
        list $d $x1 $x2 $x3 [expr {$x3 > 0 ? 1 : -1}]
    }
}

test ideal-steps {the ideal model stepped from the loop equations repeats them} -body {
    set rows [ideal_rows 40 0.25]
    set steps [model_run3::steps [file join [temporaryDirectory] steps_ideal] {} $rows 1]
    set result [loop::compare $steps $rows 0.0003]
    list [dict get $result bits_differ] [expr {[dict get $result state_error] < 1e-12}]
} -result {0 1}

test free-run {the free-running ideal model follows the equations' own bits} -body {
    set rows [ideal_rows 40 0.25]
    set free [model_run3::steps [file join [temporaryDirectory] steps_free] {} $rows 0]
    expr {[lmap row $free {lindex $row 0}] eq [lmap row $rows {lindex $row 0}]}
} -result 1

# A Cs3 twice too large doubles each x3 step, a3 x2[n-1] - b3 d[n]
test large-cs3 {a Cs3 twice too large shows in x3} -body {
    set rows [ideal_rows 40 0.25]
    set steps [model_run3::steps [file join [temporaryDirectory] steps_cs3] {cs3 0.5e-12} $rows 1]
    set worst 0.0
    for {set n 1} {$n < 40} {incr n} {
        set expected [expr {0.5 * abs([lindex $rows [expr {$n - 1}] 2] - [lindex $rows $n 0])}]
        set worst [expr {max($worst, abs(abs([lindex $steps $n 3] - [lindex $rows $n 3]) - $expected))}]
    }
    expr {$worst < 1e-9 && [dict get [loop::compare $steps $rows 0.0003] state_error] > 0.01}
} -result 1

test x2-error {an x2 off by 2e-3 in one period reads 2e-3} -body {
    set rows [ideal_rows 40 0.25]
    set steps [echo_rows $rows]
    lset steps 17 2 [expr {[lindex $steps 17 2] + 2e-3}]
    format %.4f [dict get [loop::compare $steps $rows 0.0003] state_error]
} -result 0.0020

test larger-of-two {the larger of two errors is the figure, in either order} -body {
    set rows [ideal_rows 40 0.25]
    set first [echo_rows $rows]
    lset first 5 1 [expr {[lindex $first 5 1] + 1e-3}]
    lset first 9 3 [expr {[lindex $first 9 3] - 3e-3}]
    set second [echo_rows $rows]
    lset second 5 1 [expr {[lindex $second 5 1] + 3e-3}]
    lset second 9 3 [expr {[lindex $second 9 3] - 1e-3}]
    list [format %.4f [dict get [loop::compare $first $rows 0.0003] state_error]] \
        [dict get [loop::compare $first $rows 0.0003] worst_period] \
        [format %.4f [dict get [loop::compare $second $rows 0.0003] state_error]] \
        [dict get [loop::compare $second $rows 0.0003] worst_period]
} -result {0.0030 9 0.0030 5}

test flipped-decision {a decision of the wrong sign away from zero counts} -body {
    set rows [ideal_rows 40 0.25]
    set steps [echo_rows $rows]
    for {set n 1} {$n < 39} {incr n} {
        if {abs([lindex $rows $n 3]) > 0.01} {
            break
        }
    }
    lset steps $n 4 [expr {-[lindex $steps $n 4]}]
    dict get [loop::compare $steps $rows 0.0003] bits_differ
} -result 1

test tie {a flipped decision on an x3 within the band is a tie} -body {
    set rows [ideal_rows 40 0.25]
    lset rows 12 3 0.0001
    set steps [echo_rows $rows]
    lset steps 12 4 [expr {-[lindex $steps 12 4]}]
    set before [dict get [loop::compare [echo_rows $rows] $rows 0.0003] ties]
    set result [loop::compare $steps $rows 0.0003]
    list [dict get $result bits_differ] [expr {[dict get $result ties] - $before}]
} -result {0 0}

test other-bit {a model that ran another bit fails} -body {
    set rows [ideal_rows 40 0.25]
    set steps [echo_rows $rows]
    lset steps 3 0 [expr {-[lindex $steps 3 0]}]
    loop::compare $steps $rows 0.0003
} -returnCodes error -match glob -result {*period 3 with a bit*}

test garbled-state {an unparsed state fails} -body {
    set rows [ideal_rows 40 0.25]
    set steps [echo_rows $rows]
    lset steps 4 2 nan
    loop::compare $steps $rows 0.0003
} -returnCodes error -match glob -result {unparsed state*}

test garbled-record {a record row with no state fails} -body {
    set rows [ideal_rows 10 0.25]
    lset rows 2 3 abc
    model_run3::steps [file join [temporaryDirectory] steps_bad] {} $rows 1
} -returnCodes error -match glob -result {*holds no state}

test short-comparison {periods that differ in number fail} -body {
    set rows [ideal_rows 40 0.25]
    loop::compare [lrange [echo_rows $rows] 0 38] $rows 0.0003
} -returnCodes error -match glob -result {the model has 39 periods*}

test tie-band {Serapha's state_error row gives the variant's tie band} -body {
    loop::tie_band [file join $loop::root $loop3::config]
} -result 0.0003

foreach folder {steps_ideal steps_free steps_cs3 steps_bad} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
