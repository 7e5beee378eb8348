# Tests of the settling time
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches settling.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Two periods of 10 us with 10 ns samples. Each phase starts at its late edge,
# the early phase falls 10 ns before the phase ends, and the output moves
# exponentially by step with time constant tau (us) from the phase's start.
# steps lists p1 step, p2 step for each period.
proc settling_table {tau1 tau2 steps} {
    set rows [list "time p1 p2 p1e p2e out"]
    set out 0.0
    for {set i 0} {$i <= 2000} {incr i} {
        set period [expr {$i / 1000}]
        set local [expr {$i % 1000}]
        set p1 [expr {$local >= 2 && $local < 500 ? 1.2 : 0.0}]
        set p1e [expr {$local >= 2 && $local < 499 ? 1.2 : 0.0}]
        set p2 [expr {$local >= 502 ? 1.2 : 0.0}]
        set p2e [expr {$local >= 502 && $local < 999 ? 1.2 : 0.0}]
        if {$period < 2 && ($local == 2 || $local == 502)} {
            set step [lindex $steps [expr {2 * $period + ($local == 502)}]]
            set start_value $out
            set target [expr {$out + $step}]
            set tau [expr {$local == 2 ? $tau1 : $tau2}]
            set t0 $i
        }
        if {[info exists t0] && $period < 2} {
            set out [expr {$target + ($start_value - $target) * exp(-($i - $t0) * 0.01 / $tau)}]
        }
        lappend rows [format "%.6e %.3f %.3f %.3f %.3f %.9e" [expr {$i * 1e-8}] $p1 $p2 $p1e $p2e $out]
    }
    return [join $rows "\n"]
}

# The phase starts half a sample before the step, at the edge's 50 percent point.
proc near {value expected} {
    expr {abs($value - $expected - 0.005) < 0.005}
}

test known-tau {a first-order step settles in tau ln 1000} -body {
    set table [waveform::read_table [write_case [settling_table 0.2 0.3 {0.1 -0.2 0.05 0.1}]]]
    list [near [lindex [settling::phase_time $table p1] 0] [expr {0.2 * log(1000)}]] \
        [near [lindex [settling::phase_time $table p2] 0] [expr {0.3 * log(1000)}]]
} -result {1 1}

test doubled-tau {twice the time constant reads twice the time} -body {
    set table [waveform::read_table [write_case [settling_table 0.4 0.3 {0.1 -0.2 0.05 0.1}]]]
    near [lindex [settling::phase_time $table p1] 0] [expr {0.4 * log(1000)}]
} -result 1

test largest-step-first {the larger step is taken when it comes first} -body {
    set table [waveform::read_table [write_case [settling_table 0.2 0.3 {0.3 0.1 0.05 0.1}]]]
    format %.3f [lindex [settling::phase_time $table p1] 1]
} -result 0.300

test largest-step-second {the larger step is taken when it comes second} -body {
    set table [waveform::read_table [write_case [settling_table 0.2 0.3 {0.05 0.1 -0.3 0.1}]]]
    format %.3f [lindex [settling::phase_time $table p1] 1]
} -result 0.300

test missing-vector {a table without the early phases fails} -body {
    set table [waveform::read_table [write_case "time p1 p2 out\n0 0 0 0\n1e-9 0 0 0"]]
    settling::phase_time $table p1
} -returnCodes error -result {no vector p1e in the waveform table}

test still-output {an output that never moves fails} -body {
    set table [waveform::read_table [write_case [settling_table 0.2 0.3 {0 0 0 0}]]]
    settling::phase_time $table p1
} -returnCodes error -match glob -result {the output did not move*}

cleanupTests
