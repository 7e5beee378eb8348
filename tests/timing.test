# Tests of the clock timing figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches timing.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Four periods of 1000 ns at 1.2 V, 1 ns edges centred on each event, all
# times in ns. gap12 follows late phase 1 falling, gap21 late phase 2 falling.
proc clock_table {gap12 gap21 lead1 lead2 dout_delay decide_delay {flip_q 1} {drive 1e-3}} {
    set period 1000.0
    set events {p1 {} p2 {} p1e {} p2e {} dout {} q {}}
    set levels {p1 0 p2 0 p1e 0 p2e 0 dout 0 q 0}
    for {set k 0} {$k < 4} {incr k} {
        set start [expr {$k * $period}]
        set half [expr {$start + $period / 2}]
        set end [expr {$start + $period}]
        dict lappend events p1 [expr {$start + $gap21}] [expr {$half}]
        dict lappend events p1e [expr {$start + $gap21}] [expr {$half - $lead1}]
        dict lappend events p2 [expr {$half + $gap12}] [expr {$end}]
        dict lappend events p2e [expr {$half + $gap12}] [expr {$end - $lead2}]
        dict lappend events dout [expr {$end + $dout_delay}]
        if {$flip_q || $k == 0} {
            dict lappend events q [expr {$half - $lead1 + $decide_delay}]
        }
    }
    set names {p1 p2 p1e p2e dout q}
    set rows [list "time $names cmp"]
    for {set step 0} {$step <= 8000} {incr step} {
        set t [expr {$step * 0.5}]
        set row [list [format %.4e [expr {$t * 1e-9}]]]
        foreach name $names {
            set level 0
            set value 0.0
            foreach event [dict get $events $name] {
                if {$t >= $event + 0.5} {
                    set level [expr {!$level}]
                    set value [expr {$level ? 1.2 : 0.0}]
                } elseif {$t > $event - 0.5} {
                    set fraction [expr {$t - $event + 0.5}]
                    set value [expr {$level ? 1.2 * (1 - $fraction) : 1.2 * $fraction}]
                    break
                } else {
                    set value [expr {$level ? 1.2 : 0.0}]
                    break
                }
            }
            lappend row [format %.6f $value]
        }
        # comparator input, +drive in periods 0 and 2, flipping in phase 2
        set k [expr {int(($t + $period / 4) / $period)}]
        lappend row [format %.6e [expr {$k % 2 ? -$drive : $drive}]]
        lappend rows [join $row " "]
    }
    return [join $rows "\n"]
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.2f $value]
    }
    return $result
}

test known-edges {figures of a table with known edges} -body {
    rounded [timing::figures [waveform::read_table [write_case [clock_table 12 8 5 3 2 4]]]]
} -result {gap_ns 8.00 lead_ns 3.00 dac_margin_ns 6.00 decide_margin_ns 13.00}

test other-order {the worst is found with the unequal values the other way round} -body {
    rounded [timing::figures [waveform::read_table [write_case [clock_table 8 12 3 5 2 4]]]]
} -result {gap_ns 8.00 lead_ns 3.00 dac_margin_ns 10.00 decide_margin_ns 7.00}

test slow-comparator {a decision after early phase 2 rises gives a negative margin} -body {
    dict get [rounded [timing::figures [waveform::read_table [write_case [clock_table 12 8 5 3 2 20]]]]] decide_margin_ns
} -result -3.00

test late-register {a register later than late phase 1 gives a negative margin} -body {
    dict get [rounded [timing::figures [waveform::read_table [write_case [clock_table 12 8 5 3 11 4]]]]] dac_margin_ns
} -result -3.00

test early-phase-late {an early phase that falls after its late phase gives a negative lead} -body {
    dict get [rounded [timing::figures [waveform::read_table [write_case [clock_table 12 8 -2 3 2 4]]]]] lead_ns
} -result -2.00

test no-decision {a comparator that does not flip fails} -body {
    timing::figures [waveform::read_table [write_case [clock_table 12 8 5 3 2 4 0]]]
} -returnCodes error -match glob -result {*comparator*}

test weak-drive {an input of 0.7 mV at the strobes fails} -body {
    timing::figures [waveform::read_table [write_case [clock_table 10 12 5 6 20 30 1 0.7e-3]]]
} -returnCodes error -match glob -result {comparator input of 0.0007 V at the strobe*}

test strong-drive {an input of 1.3 mV at the strobes fails} -body {
    timing::figures [waveform::read_table [write_case [clock_table 10 12 5 6 20 30 1 1.3e-3]]]
} -returnCodes error -match glob -result {comparator input of 0.0013 V at the strobe*}

test missing-input {a table without the comparator input fails} -body {
    set lines [split [clock_table 10 12 5 6 20 30] "\n"]
    set rows {}
    foreach line $lines {
        lappend rows [join [lrange $line 0 end-1] " "]
    }
    timing::figures [waveform::read_table [write_case [join $rows "\n"]]]
} -returnCodes error -result {no vector cmp in the waveform table}

test missing-vector {a table without DOUT fails} -body {
    timing::figures [waveform::read_table [write_case "time p1 p2 p1e p2e q\n0 0 0 0 0 0\n1e-9 0 0 0 0 0"]]
} -returnCodes error -result {no vector dout in the waveform table}

test garbled-table {a garbled row fails} -body {
    waveform::read_table [write_case "time p1\n0 0\n1e-9 x"]
} -returnCodes error -match glob -result {unparsed value*}

test missing-table {a missing table fails} -body {
    waveform::read_table [file join [temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result {no waveform table*}

cleanupTests
