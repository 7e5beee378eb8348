# Tests of the Serapha3 clock timing and ring figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches serapha3 timing.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Table rows from toggle times, with 1 ns edges centred on each toggle, at
# 1.2 V. Times in ns, 0.5 ns apart from 0 to stop.
proc toggle_rows {names events stop extra} {
    set rows [list "time $names [dict keys $extra]"]
    for {set step 0} {$step <= 2 * $stop} {incr step} {
        set t [expr {$step * 0.5}]
        set row [list [format %.4e [expr {$t * 1e-9}]]]
        foreach name $names {
            lassign [dict get $events $name] level toggles
            set value [expr {$level ? 1.2 : 0.0}]
            foreach toggle $toggles {
                if {$t >= $toggle + 0.5} {
                    set level [expr {!$level}]
                    set value [expr {$level ? 1.2 : 0.0}]
                } elseif {$t > $toggle - 0.5} {
                    set fraction [expr {$t - $toggle + 0.5}]
                    set value [expr {$level ? 1.2 * (1 - $fraction) : 1.2 * $fraction}]
                    break
                } else {
                    break
                }
            }
            lappend row [format %.6f $value]
        }
        foreach script [dict values $extra] {
            lappend row [format %.6e [apply $script $t]]
        }
        lappend rows [join $row " "]
    }
    return [join $rows "\n"]
}

# Three sample periods of three 400 ns clocks from a CLK edge at 100 ns, the
# generator starting in phase 3. A late phase falls 10 ns after the CLK edge
# that ends it, and the next one rises a gap later. gap12 follows late phase
# 1 falling, and so on. LOAD rises load_delay after late phase 3 falls, DOUT
# changes dout_delay after LOAD, and the latch flips decide_delay after early
# phase 1 falls.
proc clock_table {gaps leads load_delay dout_delay decide_delay {flip_q 1} {drive 1e-3} {sclk_delay 1}} {
    set clock 400.0
    set sample [expr {3 * $clock}]
    set stop [expr {100 + 3 * $sample + 200}]
    set toggles {clk {} p1 {} p2 {} p3 {} p1e {} p2e {} p3e {} load {} sclk {} dout {} q {}}
    set initial {clk 0 p1 0 p2 0 p3 1 p1e 0 p2e 0 p3e 1 load 0 sclk 0 dout 0 q 0}
    lassign $gaps gap12 gap23 gap31
    for {set k 0} {$k <= 3} {incr k} {
        set start [expr {100 + $k * $sample}]
        foreach c {0 1 2} {
            set edge [expr {$start + $c * $clock}]
            if {$edge < $stop} {
                dict lappend toggles clk $edge [expr {$edge + $clock / 2}]
            }
        }
        # phase 3 of the previous period ends, phase 1 starts
        set fall3 [expr {$start + 10}]
        dict lappend toggles p3e [expr {$fall3 - [lindex $leads 2]}]
        dict lappend toggles p3 $fall3
        dict lappend toggles load [expr {$fall3 + $load_delay}]
        dict lappend toggles sclk [expr {$start + $sclk_delay}] [expr {$start + $clock + $sclk_delay}]
        if {$k > 0} {
            dict lappend toggles dout [expr {$fall3 + $load_delay + $dout_delay}]
        }
        if {$k == 3} {
            dict lappend toggles p1 [expr {$fall3 + $gap31}]
            dict lappend toggles p1e [expr {$fall3 + $gap31}]
            break
        }
        dict lappend toggles p1 [expr {$fall3 + $gap31}]
        dict lappend toggles p1e [expr {$fall3 + $gap31}]
        set fall1 [expr {$start + $clock + 10}]
        dict lappend toggles p1e [expr {$fall1 - [lindex $leads 0]}]
        dict lappend toggles p1 $fall1
        dict lappend toggles p2 [expr {$fall1 + $gap12}]
        dict lappend toggles p2e [expr {$fall1 + $gap12}]
        if {$flip_q || $k == 0} {
            dict lappend toggles q [expr {$fall1 - [lindex $leads 0] + $decide_delay}]
        }
        set fall2 [expr {$start + 2 * $clock + 10}]
        dict lappend toggles p2e [expr {$fall2 - [lindex $leads 1]}]
        dict lappend toggles p2 $fall2
        dict lappend toggles p3 [expr {$fall2 + $gap23}]
        dict lappend toggles p3e [expr {$fall2 + $gap23}]
        dict lappend toggles load [expr {$fall2 + $gap23 + 1}]
    }
    set events {}
    dict for {name times} $toggles {
        dict set events $name [list [dict get $initial $name] [lsort -real $times]]
    }
    # comparator input, +drive in periods 0 and 2, flipping in phase 2
    set input [list t [format {expr {int(($t - 100 - 1.5 * %s) / %s + 1) %% 2 ? -%s : %s}} \
        $clock $sample $drive $drive]]
    return [toggle_rows {clk p1 p2 p3 p1e p2e p3e load sclk dout q} $events $stop [list cmp $input]]
}

# Eight periods of the ring table, the first from 0 to a CLK edge at 100 ns
# and the others 400 ns long. Each state gets a code a period: the phases
# high in it (say 2, or 12 for phases 1 and 2 at once, or 0 for none). A
# phase rises 20 ns into its period and falls 10 ns into the next.
proc ring_table {codes {periods 8}} {
    set clock 400.0
    set stop [expr {100 + ($periods - 1) * $clock + 50}]
    set names {clk}
    set events [dict create clk [list 0 {}]]
    for {set c 0} {$c < $periods} {incr c} {
        set edge [expr {100 + $c * $clock}]
        dict set events clk [list 0 [concat [lindex [dict get $events clk] 1] $edge [expr {$edge + $clock / 2}]]]
    }
    foreach state {000 100 010 110 001 101 011 111} {
        set sequence [expr {[dict exists $codes $state] ? [dict get $codes $state] : {3 1 2 3 1 2 3 1}}]
        foreach k {1 2 3} {
            set level 0
            set times {}
            set on 0
            for {set c 0} {$c < $periods} {incr c} {
                set start [expr {$c == 0 ? 0 : 100 + ($c - 1) * $clock}]
                set high [string match *$k* [lindex $sequence $c]]
                if {$high && !$on} {
                    if {$c == 0} {
                        set level 1
                    } else {
                        lappend times [expr {$start + 20}]
                    }
                }
                if {!$high && $on} {
                    lappend times [expr {$start + 10}]
                }
                set on $high
            }
            lappend names p${k}_$state
            dict set events p${k}_$state [list $level $times]
        }
    }
    return [toggle_rows $names $events $stop {}]
}

proc rounded {figures} {
    set result {}
    dict for {name value} $figures {
        lappend result $name [format %.2f $value]
    }
    return $result
}

proc clock_figures {args} {
    rounded [timing3::figures [waveform::read_table [write_case [clock_table {*}$args]]]]
}

proc ring_figures {args} {
    timing3::ring [waveform::read_table [write_case [ring_table {*}$args]]]
}

test known-edges {figures of a table with known edges} -body {
    clock_figures {12 9 15} {5 4 6} 1 2 4
} -result {gap_ns 9.00 lead_ns 4.00 dac_margin_ns 12.00 decide_margin_ns 13.00}

test other-order {the worst is found with the unequal values the other way round} -body {
    clock_figures {15 12 9} {6 5 4} 1 2 4
} -result {gap_ns 9.00 lead_ns 4.00 dac_margin_ns 6.00 decide_margin_ns 17.00}

test third-order {the worst is found in the middle place too} -body {
    clock_figures {12 7 15} {6 3 5} 1 2 4
} -result {gap_ns 7.00 lead_ns 3.00 dac_margin_ns 12.00 decide_margin_ns 14.00}

test slow-comparator {a decision after early phase 2 rises gives a negative margin} -body {
    dict get [clock_figures {12 9 15} {5 4 6} 1 2 20] decide_margin_ns
} -result -3.00

test late-register {a register later than late phase 1 gives a negative margin} -body {
    dict get [clock_figures {12 9 15} {5 4 6} 1 17 4] dac_margin_ns
} -result -3.00

test early-phase-late {an early phase that falls after its late phase gives a negative lead} -body {
    dict get [clock_figures {12 9 15} {5 -2 6} 1 2 4] lead_ns
} -result -2.00

test early-load {a register load ahead of late phase 3 falling fails} -body {
    clock_figures {12 9 15} {5 4 6} -3 5 4
} -returnCodes error -match glob -result {the register load at * does not follow late phase 3 falling}

test late-sclk {SCLK rising after DOUT changes fails} -body {
    clock_figures {12 9 15} {5 4 6} 1 2 4 1 1e-3 20
} -returnCodes error -match glob -result {SCLK did not rise*}

test no-decision {a comparator that does not flip fails} -body {
    clock_figures {12 9 15} {5 4 6} 1 2 4 0
} -returnCodes error -match glob -result {*comparator*}

test weak-drive {an input of 0.7 mV at the strobes fails} -body {
    clock_figures {12 9 15} {5 4 6} 1 2 4 1 0.7e-3
} -returnCodes error -match glob -result {comparator input of 0.0007 V at the strobe*}

test missing-vector {a table without late phase 3 fails} -body {
    timing3::figures [waveform::read_table [write_case "time clk p1 p2 p1e p2e p3e load sclk dout q cmp\n0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 1 0 0 0 0 0 0 0 0 0 0"]]
} -returnCodes error -result {no vector p3 in the waveform table}

test ring-known {the worst start over the eight states} -body {
    ring_figures {000 {0 1 2 3 1 2 3 1} 101 {3 2 3 1 2 3 1 2} 110 {12 0 3 1 2 3 1 2}}
} -result {ring_clocks 2 ring_errors 0}

test ring-other-order {the worst start is found with the states the other way round} -body {
    ring_figures {000 {12 0 3 1 2 3 1 2} 101 {3 2 3 1 2 3 1 2} 110 {0 1 2 3 1 2 3 1}}
} -result {ring_clocks 2 ring_errors 0}

test ring-stuck {a ring that never leaves 000 never settles} -body {
    ring_figures {000 {0 0 0 0 0 0 0 0}}
} -result {ring_clocks 8 ring_errors 6}

test ring-overlap {two late phases at once count in every period that they reach} -body {
    ring_figures {011 {2 3 1 2 3 13 2 3}}
} -result {ring_clocks 7 ring_errors 2}

test ring-order {a phase out of order counts as an error} -body {
    ring_figures {010 {2 3 1 3 2 3 1 2}}
} -result {ring_clocks 4 ring_errors 2}

test ring-missing {a table without one state's phase fails} -body {
    set lines [split [ring_table {}] "\n"]
    set rows {}
    foreach line $lines {
        lappend rows [join [lreplace $line 13 13] " "]
    }
    timing3::ring [waveform::read_table [write_case [join $rows "\n"]]]
} -returnCodes error -result {no vector p3_110 in the waveform table}

test ring-short {a ring table of fewer than six CLK periods fails} -body {
    ring_figures {} 5
} -returnCodes error -result {fewer than six CLK periods in the ring table}

test garbled-table {a garbled row fails} -body {
    waveform::read_table [write_case "time clk\n0 0\n1e-9 x"]
} -returnCodes error -match glob -result {unparsed value*}

test missing-table {a missing table fails} -body {
    waveform::read_table [file join [temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result {no waveform table*}

cleanupTests
