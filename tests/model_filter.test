# Tests of the loop-filter check of the model against L(z)
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model filter.tcl]
source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set paper {0.15625 -0.125}

# rows of an exact filter with the given numerator, from zero state
proc exact_rows {numerator count flipped} {
    lassign $numerator c0 c1
    expr {srand(3)}
    set rows {}
    foreach run {a b} {
        set x2 {0.0 0.0}
        set y {0 0}
        set values($run) {}
        for {set n 0} {$n < $count} {incr n} {
            lassign [lrange $x2 end-1 end] x2_2 x2_1
            lassign [lrange $y end-1 end] y_2 y_1
            lappend x2 [expr {2 * $x2_1 - $x2_2 - $c0 * $y_1 - $c1 * $y_2}]
            if {$run eq "a"} {
                lappend bits($n) [expr {rand() < 0.5 ? -1 : 1}]
            } else {
                lappend bits($n) [expr {$n == $flipped ? -[lindex $bits($n) 0] : [lindex $bits($n) 0]}]
            }
            lappend y [lindex $bits($n) end]
        }
        set values($run) [lrange $x2 2 end]
    }
    for {set n 0} {$n < $count} {incr n} {
        lappend rows [list $n {*}$bits($n) [lindex $values(a) $n] [lindex $values(b) $n]]
    }
    return $rows
}

proc response_text {rows} {
    join [concat [list "n y_a y_b x2_a x2_b"] $rows] "\n"
}

test exact-filter {an exact L(z) filter has no error} -body {
    model_filter::worst_error [exact_rows $model_filter::numerator 40 5]
} -result 0.0

test paper-against-true {the paper's filter fails against L(z)} -body {
    expr {[model_filter::worst_error [exact_rows $paper 40 5]] > 0.01}
} -result 1

test true-against-paper {L(z) fails against the paper's filter} -body {
    expr {[model_filter::worst_error [exact_rows $model_filter::numerator 40 5] $paper] > 0.01}
} -result 1

test swapped-sign {a filter of the opposite sign fails} -body {
    expr {[model_filter::worst_error [exact_rows {-0.125 0.09375} 40 5]] > 0.1}
} -result 1

test impulse-alone {a wrong impulse response fails even where the sequence agrees} -body {
    set rows [exact_rows $model_filter::numerator 40 5]
    set row [lindex $rows 9]
    lset rows 9 4 [expr {[lindex $row 4] + 0.001}]
    format %.4f [model_filter::worst_error $rows]
} -result 0.0005

test model-ideal {the ideal model follows L(z)} -body {
    expr {[model_filter::worst_error [model_filter::simulate [file join [temporaryDirectory] ideal]]] <= 1e-9}
} -result 1

test model-paper {the ideal model fails against the paper's timing} -body {
    expr {[model_filter::worst_error [model_filter::simulate [file join [temporaryDirectory] ideal]] $paper] > 0.01}
} -result 1

test model-without-register {a copy of the model without the DAC register fails against L(z)} -body {
    set channel [open [file join $root model serapha.sv] r]
    set text [read $channel]
    close $channel
    set count [regsub {always @\(posedge clk or negedge rst_n\)\n\s*if \(!rst_n\) d = 1'b0; else d = y;} \
        $text {always @* d = y;} mutated]
    set path [file join [temporaryDirectory] no_register.sv]
    set channel [open $path w]
    puts $channel $mutated
    close $channel
    set rows [model_filter::simulate [file join [temporaryDirectory] no_register] $path]
    list $count [expr {[model_filter::worst_error $rows] > 0.01}] \
        [expr {[model_filter::worst_error $rows $paper] <= 1e-9}]
} -result {1 1 1}

test recursion-orders {the recursion of (1 - z^-1)^N for N = 2 and 3} -body {
    list [model_filter::recursion 2] [model_filter::recursion 3]
} -result {{2 -1} {3 -3 1}}

test impulse-second-order {L(z)'s impulse is -(c0 + (c0 + c1)(lag - 1)) from lag 1} -body {
    lmap h [model_filter::impulse $model_filter::numerator 5] {format %.6f $h}
} -result {0.000000 -0.125000 -0.156250 -0.187500 -0.218750}

test missing-response {a missing response fails} -body {
    model_filter::read_response [file join [temporaryDirectory] no_such_response.txt]
} -returnCodes error -match glob -result {no filter response*}

test wrong-header {a response with another header fails} -body {
    model_filter::read_response [write_case "n y x2\n0 1 0.1"]
} -returnCodes error -match glob -result {unexpected header*}

test garbled-row {a garbled row fails} -body {
    set text [response_text [exact_rows $model_filter::numerator 20 5]]
    model_filter::read_response [write_case [string map {"\n7 " "\n7 x "} $text]]
} -returnCodes error -match glob -result {unparsed*}

test bad-decision {a decision that is not +-1 fails} -body {
    set rows [exact_rows $model_filter::numerator 20 5]
    lset rows 3 1 0
    model_filter::read_response [write_case [response_text $rows]]
} -returnCodes error -match glob -result {decision is not +-1*}

test short-response {a response of a few periods fails} -body {
    model_filter::read_response [write_case [response_text [exact_rows $model_filter::numerator 8 3]]]
} -returnCodes error -match glob -result {*at least 16 needed}

test no-flip {a response with no flipped decision fails} -body {
    model_filter::worst_error [exact_rows $model_filter::numerator 40 -1]
} -returnCodes error -match glob -result {no flipped decision*}

test late-flip {a flip too close to the end fails} -body {
    model_filter::worst_error [exact_rows $model_filter::numerator 40 36]
} -returnCodes error -match glob -result {no flipped decision*}

foreach name {ideal no_register no_register.sv} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
