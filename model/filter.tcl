# Loop filter of the model against L(z), from its response to a bit sequence

namespace eval model_filter {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # L(z) = z^-1 (0.125 - 0.09375 z^-1) / (1 - z^-1)^2
    variable numerator {0.125 -0.09375}
}

# Reads n y_a y_b x2_a x2_b rows, as model/filter_tb.sv writes them.
proc model_filter::read_response {path} {
    if {![file readable $path]} {
        error "no filter response at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "n y_a y_b x2_a x2_b"} {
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
    if {[llength $rows] < 16} {
        error "filter response at $path holds [llength $rows] periods, at least 16 needed"
    }
    return $rows
}

# Largest difference between the model and x2 = -L(z) y, where y[n] is the
# decision at the end of period n. Two parts: the impulse response
# (x2_b - x2_a) / (y_b - y_a) at the flipped decision against that of L(z),
# and x2_a against the recursion
#   x2[n] = 2 x2[n-1] - x2[n-2] - c0 y[n-1] - c1 y[n-2]
# driven by y_a. The recursion starts from the model's own first two periods
# after reset, because the decision held through reset reaches x2 alone and
# not x1.
proc model_filter::worst_error {rows {numerator {}}} {
    if {$numerator eq {}} {
        set numerator $model_filter::numerator
    }
    lassign $numerator c0 c1
    set flipped {}
    set x2_ref {}
    set y_ref {}
    set worst 0.0
    foreach row $rows {
        lassign $row n y_a y_b x2_a x2_b
        if {$n >= 2} {
            lassign [lrange $x2_ref end-1 end] x2_2 x2_1
            lassign [lrange $y_ref end-1 end] y_2 y_1
            set expected [expr {2 * $x2_1 - $x2_2 - $c0 * $y_1 - $c1 * $y_2}]
            set worst [expr {max($worst, abs($x2_a - $expected))}]
        } else {
            set expected $x2_a
        }
        lappend x2_ref $expected
        lappend y_ref $y_a
        if {$y_a != $y_b} {
            if {$flipped ne {}} {
                error "more than one decision differs between the two runs"
            }
            set flipped $n
            set step [expr {$y_b - $y_a}]
        }
        if {$flipped ne {} && $n > $flipped} {
            set lag [expr {$n - $flipped}]
            set impulse [expr {-($c0 + ($c0 + $c1) * ($lag - 1))}]
            set worst [expr {max($worst, abs(($x2_b - $x2_a) / $step - $impulse))}]
        } elseif {$x2_a != $x2_b} {
            error "the two runs differ at period $n, before the flipped decision"
        }
    }
    if {$flipped eq {} || $flipped > [llength $rows] - 8} {
        error "no flipped decision with eight periods after it"
    }
    return $worst
}

# Runs model/filter_tb.sv on the given model source in folder and returns
# its rows.
proc model_filter::simulate {folder {source {}}} {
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
        [file join $root model filter_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n filter_tb.vvp > filter_tb.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp failed: $message"
    }
    return [read_response $output]
}
