# Tests of Serapha3's settling time
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches serapha3 settling.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Two periods of 10 us with 10 ns samples and three phases of 3.33 us. Each
# phase starts at its late edge, the early phase falls 10 ns before the phase
# ends, and the output moves exponentially by step with time constant tau
# (us) from the phase's start. taus lists p1 p2 p3, steps lists the p1, p2
# and p3 steps of each period in turn.
proc settling3_table {taus steps {phases {p1 p2 p3}}} {
    set starts {2 335 668}
    set ends {333 666 999}
    set rows [list "time [join $phases] [join [lmap phase $phases {string cat $phase e}]] out"]
    set out 0.0
    for {set i 0} {$i <= 2000} {incr i} {
        set period [expr {$i / 1000}]
        set local [expr {$i % 1000}]
        set late {}
        set early {}
        foreach phase $phases start $starts end $ends {
            lappend late [expr {$local >= $start && $local < $end ? 1.2 : 0.0}]
            lappend early [expr {$local >= $start && $local < $end - 1 ? 1.2 : 0.0}]
        }
        set index [lsearch $starts $local]
        if {$period < 2 && $index >= 0} {
            set step [lindex $steps [expr {3 * $period + $index}]]
            set start_value $out
            set target [expr {$out + $step}]
            set tau [lindex $taus $index]
            set t0 $i
        }
        if {[info exists t0] && $period < 2} {
            set out [expr {$target + ($start_value - $target) * exp(-($i - $t0) * 0.01 / $tau)}]
        }
        set last [expr {[llength $phases] - 1}]
        lappend rows [format "%.6e %s %s %.9e" [expr {$i * 1e-8}] \
            [lrange $late 0 $last] [lrange $early 0 $last] $out]
    }
    return [join $rows "\n"]
}

# The phase starts half a sample before the step, at the edge's 50 percent point.
proc near {value expected} {
    expr {abs($value - $expected - 0.005) < 0.005}
}

proc figures {taus steps} {
    settling3::times [waveform::read_table [write_case [settling3_table $taus $steps]]]
}

test known-taus {each phase settles in its own tau ln 1000} -body {
    set result [figures {0.15 0.2 0.1} {0.1 -0.2 0.05 0.1 0.05 -0.1}]
    list [near [dict get $result time_p1_us] [expr {0.15 * log(1000)}]] \
        [near [dict get $result time_p2_us] [expr {0.2 * log(1000)}]] \
        [near [dict get $result time_p3_us] [expr {0.1 * log(1000)}]]
} -result {1 1 1}

test slowest-third {the slowest phase is taken when it is phase 3} -body {
    set result [figures {0.1 0.15 0.25} {0.1 -0.2 0.05 0.1 0.05 -0.1}]
    near [dict get $result time_us] [expr {0.25 * log(1000)}]
} -result 1

test slowest-first {the slowest phase is taken when it is phase 1} -body {
    set result [figures {0.25 0.15 0.1} {0.1 -0.2 0.05 0.1 0.05 -0.1}]
    near [dict get $result time_us] [expr {0.25 * log(1000)}]
} -result 1

test doubled-tau {twice the time constant reads twice the time} -body {
    set single [figures {0.1 0.1 0.15} {0.1 -0.2 0.05 0.1 0.05 -0.1}]
    set double [figures {0.1 0.1 0.3} {0.1 -0.2 0.05 0.1 0.05 -0.1}]
    format %.1f [expr {([dict get $double time_us] - 0.005) / ([dict get $single time_us] - 0.005)}]
} -result 2.0

test largest-step-either-period {phase 3 takes its larger step in either period} -body {
    set early [figures {0.15 0.15 0.15} {0.1 -0.1 0.3 0.1 -0.1 0.05}]
    set late [figures {0.15 0.15 0.15} {0.1 -0.1 0.05 0.1 -0.1 -0.3}]
    list [format %.3f [dict get $early step_p3_v]] [format %.3f [dict get $late step_p3_v]]
} -result {0.300 0.300}

test missing-phase {a table without phase 3 fails} -body {
    settling3::times [waveform::read_table [write_case \
        [settling3_table {0.2 0.3 0.1} {0.1 -0.2 0.05 0.1 0.05 -0.1} {p1 p2}]]]
} -returnCodes error -result {no vector p3 in the waveform table}

test still-third {a phase whose output never moves fails} -body {
    figures {0.2 0.3 0.1} {0.1 -0.2 0 0.1 0.05 0}
} -returnCodes error -match glob -result {the output did not move in p3*}

test garbled-table {a table with a word in place of a number fails} -body {
    set text [settling3_table {0.2 0.3 0.1} {0.1 -0.2 0.05 0.1 0.05 -0.1}]
    set lines [split $text "\n"]
    lset lines 5 [string map {"e-" "x-"} [lindex $lines 5]]
    settling3::times [waveform::read_table [write_case [join $lines "\n"]]]
} -returnCodes error -match glob -result {unparsed value*}

cleanupTests
