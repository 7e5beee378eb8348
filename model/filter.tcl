# Loop filter of the model against L(z), from its response to a bit sequence.
# The procedures take the loop's order from its numerator, so Serapha3's
# check (model/filter3.tcl) runs on them too.

namespace eval model_filter {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # L(z) = z^-1 (0.125 - 0.09375 z^-1) / (1 - z^-1)^2
    variable numerator {0.125 -0.09375}
}

# Reads n y_a y_b x_a x_b rows, as model/filter_tb.sv writes them with x2
# for x (state names the last integrator), and needs at least least rows.
proc model_filter::read_response {path {state x2} {least 16}} {
    if {![file readable $path]} {
        error "no filter response at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "n y_a y_b ${state}_a ${state}_b"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 5} {
            error "unparsed line in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "unparsed value in $path: $line"
            }
        }
        foreach bit [lrange $line 1 2] {
            if {$bit != 1 && $bit != -1} {
                error "decision is not +-1 in $path: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $least} {
        error "filter response at $path holds [llength $rows] periods, at least $least needed"
    }
    return $rows
}

# Coefficients a1 .. aN of the denominator's recursion, x[n] = a1 x[n-1] +
# ... + aN x[n-N] + input, for (1 - z^-1)^N: 2 -1 for N = 2, 3 -3 1 for N = 3
proc model_filter::recursion {order} {
    set row {1}
    for {set k 0} {$k < $order} {incr k} {
        set next {}
        foreach left [concat $row 0] right [concat 0 $row] {
            lappend next [expr {$left - $right}]
        }
        set row $next
    }
    return [lmap a [lrange $row 1 end] {expr {-$a}}]
}

# Impulse response of -N(z) z^-1 / (1 - z^-1)^N at lags 0 to count - 1,
# where N is the numerator's number of coefficients
proc model_filter::impulse {numerator count} {
    set order [llength $numerator]
    set taps [recursion $order]
    set response [lrepeat $order 0.0]
    for {set lag 0} {$lag < $count} {incr lag} {
        set value 0.0
        foreach a $taps past [lreverse [lrange $response end-[expr {$order - 1}] end]] {
            set value [expr {$value + $a * $past}]
        }
        if {$lag >= 1 && $lag <= $order} {
            set value [expr {$value - [lindex $numerator [expr {$lag - 1}]]}]
        }
        lappend response $value
    }
    return [lrange $response $order end]
}

# Largest difference between the model and x = -L(z) y, where x is the last
# integrator and y[n] the decision at the end of period n. Two parts: the
# impulse response (x_b - x_a) / (y_b - y_a) at the flipped decision against
# that of L(z), and x_a against the recursion, for the second order
#   x2[n] = 2 x2[n-1] - x2[n-2] - c0 y[n-1] - c1 y[n-2]
# driven by y_a. The recursion starts from the model's own first N periods
# after reset, because the decision held through reset reaches the last
# integrator alone and not the others.
proc model_filter::worst_error {rows {numerator {}}} {
    if {$numerator eq {}} {
        set numerator $model_filter::numerator
    }
    set order [llength $numerator]
    if {$order < 1} {
        error "a loop filter needs a numerator"
    }
    set taps [recursion $order]
    set first [expr {$order - 1}]
    set flipped {}
    set x_ref {}
    set y_ref {}
    set worst 0.0
    set response [impulse $numerator [llength $rows]]
    foreach row $rows {
        lassign $row n y_a y_b x_a x_b
        if {$n >= $order} {
            set expected 0.0
            foreach a $taps c $numerator \
                    x_past [lreverse [lrange $x_ref end-$first end]] \
                    y_past [lreverse [lrange $y_ref end-$first end]] {
                set expected [expr {$expected + $a * $x_past - $c * $y_past}]
            }
            set worst [expr {max($worst, abs($x_a - $expected))}]
        } else {
            set expected $x_a
        }
        lappend x_ref $expected
        lappend y_ref $y_a
        if {$y_a != $y_b} {
            if {$flipped ne {}} {
                error "more than one decision differs between the two runs"
            }
            set flipped $n
            set step [expr {$y_b - $y_a}]
        }
        if {$flipped ne {} && $n > $flipped} {
            set expected [lindex $response [expr {$n - $flipped}]]
            set worst [expr {max($worst, abs(($x_b - $x_a) / $step - $expected))}]
        } elseif {$x_a != $x_b} {
            error "the two runs differ at period $n, before the flipped decision"
        }
    }
    if {$flipped eq {} || $flipped > [llength $rows] - 8} {
        error "no flipped decision with eight periods after it"
    }
    return $worst
}

# Runs a filter testbench (model/filter_tb.sv unless given) on the given
# model source in folder and returns its rows, read with state and least as
# read_response takes them.
proc model_filter::simulate {folder {source {}} {testbench filter_tb.sv} {state x2} {least 16}} {
    variable root
    if {$source eq {}} {
        set source [file join $root model serapha.sv]
    }
    foreach command {iverilog vvp} {
        if {[auto_execok $command] eq ""} {
            error "$command is not installed"
        }
    }
    file mkdir $folder
    set output [file join $folder filter_response.txt]
    file delete $output
    exec iverilog -g2012 -o [file join $folder filter_tb.vvp] $source \
        [file join $root model $testbench] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n filter_tb.vvp > filter_tb.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp failed: $message"
    }
    return [read_response $output $state $least]
}
