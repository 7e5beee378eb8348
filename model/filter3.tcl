# Serapha3's loop filter against L3(z), from its response to a bit sequence

namespace eval model_filter3 {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # L3(z) = z^-1 (0.5 - 0.921875 z^-1 + 0.4375 z^-2) / (1 - z^-1)^3
    variable numerator {0.5 -0.921875 0.4375}
    # the paper's phase order
    variable paper {0.578125 -1.0625 0.5}
}

# Reads n y_a y_b x3_a x3_b rows, as model/serapha3_filter_tb.sv writes them.
proc model_filter3::read_response {path} {
    if {![file readable $path]} {
        error "no filter response at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "n y_a y_b x3_a x3_b"} {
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
    if {[llength $rows] < 24} {
        error "filter response at $path holds [llength $rows] periods, at least 24 needed"
    }
    return $rows
}

# Impulse response of -N(z) z^-1 / (1 - z^-1)^3 at lags 0 to count - 1
proc model_filter3::impulse {numerator count} {
    lassign $numerator c0 c1 c2
    set response {0.0 0.0 0.0}
    for {set lag 0} {$lag < $count} {incr lag} {
        lassign [lrange $response end-2 end] h3 h2 h1
        set value [expr {3 * $h1 - 3 * $h2 + $h3}]
        switch -- $lag {
            1 {set value [expr {$value - $c0}]}
            2 {set value [expr {$value - $c1}]}
            3 {set value [expr {$value - $c2}]}
        }
        lappend response $value
    }
    return [lrange $response 3 end]
}

# Largest difference between the model and x3 = -L3(z) y, where y[n] is the
# decision taken on x3[n]. Two parts: the impulse response
# (x3_b - x3_a) / (y_b - y_a) at the flipped decision against that of L3(z),
# and x3_a against the recursion
#   x3[n] = 3 x3[n-1] - 3 x3[n-2] + x3[n-3] - c0 y[n-1] - c1 y[n-2] - c2 y[n-3]
# driven by y_a. The recursion starts from the model's own first three
# periods after reset, which hold the decision taken in reset.
proc model_filter3::worst_error {rows {numerator {}}} {
    if {$numerator eq {}} {
        set numerator $model_filter3::numerator
    }
    if {[llength $numerator] != 3} {
        error "a third-order numerator has three coefficients, not '$numerator'"
    }
    lassign $numerator c0 c1 c2
    set flipped {}
    set x3_ref {}
    set y_ref {}
    set worst 0.0
    set response [impulse $numerator [llength $rows]]
    foreach row $rows {
        lassign $row n y_a y_b x3_a x3_b
        if {$n >= 3} {
            lassign [lrange $x3_ref end-2 end] x3_3 x3_2 x3_1
            lassign [lrange $y_ref end-2 end] y_3 y_2 y_1
            set expected [expr {3 * $x3_1 - 3 * $x3_2 + $x3_3 - $c0 * $y_1 - $c1 * $y_2 - $c2 * $y_3}]
            set worst [expr {max($worst, abs($x3_a - $expected))}]
        } else {
            set expected $x3_a
        }
        lappend x3_ref $expected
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
            set worst [expr {max($worst, abs(($x3_b - $x3_a) / $step - $expected))}]
        } elseif {$x3_a != $x3_b} {
            error "the two runs differ at period $n, before the flipped decision"
        }
    }
    if {$flipped eq {} || $flipped > [llength $rows] - 8} {
        error "no flipped decision with eight periods after it"
    }
    return $worst
}

# Runs model/serapha3_filter_tb.sv on the given model source in folder and
# returns its rows.
proc model_filter3::simulate {folder {source {}}} {
    variable root
    if {$source eq {}} {
        set source [file join $root model serapha3.sv]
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
        [file join $root model serapha3_filter_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n filter_tb.vvp > filter_tb.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp failed: $message"
    }
    return [read_response $output]
}
