# Tests of the comparator's hold margin at precharge
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches comparator.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Ten decisions 10 us apart at 1.2 V on a 20 ns grid. The strobe rises at
# 5 us and falls at 10 us in each period, both outputs fall to 0.3 V as the
# strobe starts to rise, each decision takes the sign in signs, and the held
# side dips by the matching entry of depths 20 ns after the strobe falls.
# Stop cuts the table short.
proc hold_table {signs depths {stop 104e-6}} {
    set rows [list "time strobe outp outn"]
    set steps [expr {int(round($stop / 20e-9))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set t [expr {$step * 20e-9}]
        set k [expr {int(floor($t / 10e-6))}]
        set local [expr {$t - $k * 10e-6}]
        if {$local >= 5e-6 + 20e-9} {
            set strobe 1.2
        } elseif {$local > 5e-6 - 20e-9} {
            set strobe [expr {0.6 + 0.6 * ($local - 5e-6) / 20e-9}]
        } elseif {$local < 20e-9 && $k > 0} {
            set strobe [expr {0.6 - 0.6 * $local / 20e-9}]
        } else {
            set strobe 0.0
        }
        set outp 1.2
        set outn 1.2
        set decided [expr {$k - 1}]
        if {$local >= 5e-6 - 20e-9 && $local < 5.1e-6 && $k < 10} {
            set outp 0.3
            set outn 0.3
        } elseif {$local >= 5.1e-6 && $k < 10} {
            if {[lindex $signs $k] > 0} {
                set outn 0.0
            } else {
                set outp 0.0
            }
        } elseif {$decided >= 0 && $local < 1e-6} {
            set dip [expr {1.2 - [lindex $depths $decided] * max(0.0, 1 - abs($local - 20e-9) / 20e-9)}]
            if {[lindex $signs $decided] > 0} {
                set outp $dip
                set outn [expr {min(1.2, 1.2 * $local / 40e-9)}]
            } else {
                set outn $dip
                set outp [expr {min(1.2, 1.2 * $local / 40e-9)}]
            }
        }
        lappend rows [format "%.6e %.6f %.6f %.6f" $t $strobe $outp $outn]
    }
    return [join $rows "\n"]
}

# Both outputs forced together from 0 to 1.2 V, each buffer falling over
# 0.1 V around its own trip point.
proc trip_table {trip_p trip_n} {
    set rows [list "v-sweep forced setn resetn"]
    for {set step 0} {$step <= 120} {incr step} {
        set v [expr {$step * 0.01}]
        set row [list $v $v]
        foreach trip [list $trip_n $trip_p] {
            lappend row [expr {max(0.0, min(1.2, 0.6 - 6.0 * ($v - $trip)))}]
        }
        lappend rows [join $row " "]
    }
    return [join $rows "\n"]
}

set signs {1 -1 1 -1 1 -1 1 -1 1 -1}
set shallow {0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1 0.1}

proc margin {hold_texts trip_text} {
    set tables {}
    foreach text $hold_texts {
        lappend tables [waveform::read_table [write_case $text]]
    }
    set figures [comparator::hold_margin $tables [waveform::read_table [write_case $trip_text]]]
    return [format %.2f [dict get $figures hold_margin_mv]]
}

test known-dip {a dip of OUTP to 0.7 V against a trip point of 0.4 V} -body {
    set depths [lreplace $shallow 4 4 0.5]
    margin [list [hold_table $signs $shallow] [hold_table $signs $depths] [hold_table $signs $shallow]] \
        [trip_table 0.40 0.55]
} -result 300.00

test worst-side {the dip on OUTN counts against the SETN buffer, not the RESETN one} -body {
    set depths [lreplace [lreplace $shallow 2 2 0.5] 7 7 0.4]
    margin [list [hold_table $signs $depths] [hold_table $signs $shallow] [hold_table $signs $shallow]] \
        [trip_table 0.40 0.55]
} -result 250.00

test other-order {the worst is found with the sides and tables the other way round} -body {
    set depths [lreplace [lreplace $shallow 2 2 0.4] 7 7 0.5]
    margin [list [hold_table $signs $shallow] [hold_table $signs $shallow] [hold_table $signs $depths]] \
        [trip_table 0.55 0.40]
} -result 250.00

test flipped {a dip below the trip point gives a negative margin} -body {
    set depths [lreplace $shallow 9 9 0.9]
    margin [list [hold_table $signs $shallow] [hold_table $signs $depths] [hold_table $signs $shallow]] \
        [trip_table 0.45 0.45]
} -result -150.00

test undecided {a comparator that holds no decision fails} -body {
    set table [waveform::read_table [write_case [hold_table $signs $shallow]]]
    dict set table outp [lmap v [dict get $table outp] {expr {1.2}}]
    dict set table outn [lmap v [dict get $table outn] {expr {1.2}}]
    comparator::hold_dips $table
} -returnCodes error -match glob -result {no decision held*}

test cut-short {a table that stops before the last precharge fails} -body {
    comparator::hold_dips [waveform::read_table [write_case [hold_table $signs $shallow 95e-6]]]
} -returnCodes error -result {9 strobe falling edges in the table, not 10}

test short-precharge {a table that ends just after the last strobe falls fails} -body {
    comparator::hold_dips [waveform::read_table [write_case [hold_table $signs $shallow 100.2e-6]]]
} -returnCodes error -match glob -result {less than 1e-06 s of precharge*}

test no-trip {a buffer that never trips in the sweep fails} -body {
    comparator::trip_point [waveform::read_table [write_case [trip_table 0.4 1.5]]] setn
} -returnCodes error -match glob -result {setn crosses half its high level 0 times*}

test not-swept {a trip table from the transient in place of the DC sweep fails} -body {
    set text [string map {v-sweep time} [trip_table 0.4 0.4]]
    comparator::trip_point [waveform::read_table [write_case $text]] setn
} -returnCodes error -result {the trip table is not a DC sweep}

test missing-table {one precharge table in place of three fails} -body {
    comparator::hold_margin [list [waveform::read_table [write_case [hold_table $signs $shallow]]]] \
        [waveform::read_table [write_case [trip_table 0.4 0.4]]]
} -returnCodes error -result {1 precharge tables, not 3}

test missing-vector {a table without OUTN fails} -body {
    comparator::hold_dips [waveform::read_table [write_case "time strobe outp\n0 0 1.2\n1e-9 0 1.2"]]
} -returnCodes error -result {no vector outn in the waveform table}

test missing-file {a missing trip table fails} -body {
    waveform::read_table [file join [temporaryDirectory] comparator_trip.txt]
} -returnCodes error -match glob -result {no waveform table*}

cleanupTests
