# Tests of the check of Serapha3's loop filter against L3(z)
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model filter3.tcl]
source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set true $model_filter3::numerator
set paper $model_filter3::paper

# rows of an exact third-order filter with the given numerator, from zero state
proc exact_rows {numerator count flipped} {
    lassign $numerator c0 c1 c2
    expr {srand(3)}
    foreach run {a b} {
        set x3 {0.0 0.0 0.0}
        set y {0 0 0}
        for {set n 0} {$n < $count} {incr n} {
            lassign [lrange $x3 end-2 end] x3_3 x3_2 x3_1
            lassign [lrange $y end-2 end] y_3 y_2 y_1
            lappend x3 [expr {3 * $x3_1 - 3 * $x3_2 + $x3_3 - $c0 * $y_1 - $c1 * $y_2 - $c2 * $y_3}]
            if {$run eq "a"} {
                set bits($n) [expr {rand() < 0.5 ? -1 : 1}]
                lappend y $bits($n)
            } else {
                lappend y [expr {$n == $flipped ? -$bits($n) : $bits($n)}]
            }
        }
        set values($run) [lrange $x3 3 end]
        set decisions($run) [lrange $y 3 end]
    }
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        lappend rows [list $n [lindex $decisions(a) $n] [lindex $decisions(b) $n] \
            [lindex $values(a) $n] [lindex $values(b) $n]]
    }
    return $rows
}

proc response_text {rows} {
    join [concat [list "n y_a y_b x3_a x3_b"] $rows] "\n"
}

# the model with a planted patch applied to a copy
proc patched_model {name patch} {
    set folder [file join [temporaryDirectory] $name]
    file mkdir $folder
    set copy [file join $folder serapha3.sv]
    file copy -force [file join $::root model serapha3.sv] $copy
    exec patch -s $copy [file join $::cases $patch] 2>@1
    return $copy
}

test impulse-known {the first lags of L3's impulse response} -body {
    model_filter3::impulse $true 5
} -result {0.0 -0.5 -0.578125 -0.671875 -0.78125}

test exact-filter {an exact L3(z) filter has no error} -body {
    model_filter3::worst_error [exact_rows $true 40 5]
} -result 0.0

test paper-against-true {the paper's filter fails against L3(z)} -body {
    expr {[model_filter3::worst_error [exact_rows $paper 40 5]] > 0.01}
} -result 1

test true-against-paper {L3(z) fails against the paper's filter} -body {
    expr {[model_filter3::worst_error [exact_rows $true 40 5] $paper] > 0.01}
} -result 1

test doubled {a filter of twice L3(z) fails} -body {
    expr {[model_filter3::worst_error [exact_rows [lmap c $true {expr {2 * $c}}] 40 5]] > 0.1}
} -result 1

test swapped-sign {a filter of the opposite sign fails} -body {
    expr {[model_filter3::worst_error [exact_rows [lmap c $true {expr {-$c}}] 40 5]] > 0.1}
} -result 1

test impulse-alone {a wrong impulse response fails even where the sequence agrees} -body {
    set rows [exact_rows $true 40 5]
    set row [lindex $rows 9]
    lset rows 9 4 [expr {[lindex $row 4] + 0.001}]
    format %.4f [model_filter3::worst_error $rows]
} -result 0.0005

test two-numerator {a second-order numerator is refused} -body {
    model_filter3::worst_error [exact_rows $true 40 5] {0.125 -0.09375}
} -returnCodes error -match glob -result {*three coefficients*}

test model-ideal {the ideal model follows L3(z) within 1e-9} -body {
    expr {[model_filter3::worst_error [model_filter3::simulate [file join [temporaryDirectory] ideal]]] <= 1e-9}
} -result 1

test model-paper {the ideal model fails against the paper's timing} -body {
    expr {[model_filter3::worst_error [model_filter3::simulate [file join [temporaryDirectory] ideal]] $paper] > 0.01}
} -result 1

# The planted copy runs the first integrator in phase 1, the second in
# phase 2 and the third in phase 3. It must fail the row and follow the
# paper's filter instead.
test paper-order {the model in the paper's phase order fails against L3(z)} -body {
    set rows [model_filter3::simulate [file join [temporaryDirectory] paper_run] \
        [patched_model paper_model serapha3_paper_order.patch]]
    list [expr {[model_filter3::worst_error $rows] > 1e-9}] \
        [expr {[model_filter3::worst_error $rows $paper] <= 1e-9}]
} -result {1 1}

test missing-response {a missing response fails} -body {
    model_filter3::read_response [file join [temporaryDirectory] no_such_response.txt]
} -returnCodes error -match glob -result {no filter response*}

test wrong-header {Serapha's response header fails} -body {
    model_filter3::read_response [write_case "n y_a y_b x2_a x2_b\n0 1 1 0.1 0.1"]
} -returnCodes error -match glob -result {unexpected header*}

test garbled-row {a garbled row fails} -body {
    set text [response_text [exact_rows $true 30 5]]
    model_filter3::read_response [write_case [string map {"\n7 " "\n7 x "} $text]]
} -returnCodes error -match glob -result {unparsed*}

test bad-decision {a decision that is not +-1 fails} -body {
    set rows [exact_rows $true 30 5]
    lset rows 3 1 0
    model_filter3::read_response [write_case [response_text $rows]]
} -returnCodes error -match glob -result {decision is not +-1*}

test short-response {a response of a few periods fails} -body {
    model_filter3::read_response [write_case [response_text [exact_rows $true 12 3]]]
} -returnCodes error -match glob -result {*at least 24 needed}

test no-flip {a response with no flipped decision fails} -body {
    model_filter3::worst_error [exact_rows $true 40 -1]
} -returnCodes error -match glob -result {no flipped decision*}

test two-flips {a response with two flipped decisions fails} -body {
    set rows [exact_rows $true 40 5]
    lset rows 20 2 [expr {-[lindex $rows 20 1]}]
    model_filter3::worst_error $rows
} -returnCodes error -match glob -result {more than one decision*}

foreach name {ideal paper_run paper_model} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
