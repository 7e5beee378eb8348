# Tests of Serapha3's model runner, its DC range and overload recovery, and the ideal loop's figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model run3.tcl]
source [file join [file dirname [info script]] .. model spectrum.tcl]
source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [temporaryDirectory] run3]

# a range table of stable levels, with the given rows in place of its own
proc range_rows {changes} {
    set rows {}
    foreach level {-0.7 -0.6 -0.5 0.0 0.5 0.6 0.7} {
        set row [list $level $level 0.8 0]
        if {[dict exists $changes $level]} {
            set row [dict get $changes $level]
        }
        lappend rows $row
    }
    return $rows
}

# a record of states: size big until period settle, then within 0.5, with
# the bit mean at 0.5 throughout
proc state_rows {count settle big} {
    set rows {}
    for {set n 0} {$n < $count} {incr n} {
        set d [expr {$n % 4 == 0 ? -1 : 1}]
        set size [expr {$n < $settle ? $big : 0.5 * (($n * 7) % 11) / 10.0}]
        lappend rows [list $d $size [expr {-$size}] 0.1 0]
    }
    return $rows
}

test reset-mean {256 periods from reset at 0.25 give the ideal loop's 0.2422} -body {
    model_run::mean [model_run3::bits $folder {} 1 {level 0.25} 256 1]
} -result 0.2421875

test negative-level {a negative level gives a negative mean} -body {
    expr {[model_run::mean [model_run3::bits $folder {} 1 {level -0.25} 256 1]] < -0.23}
} -result 1

test ideal-sqnr {the ideal loop gives 83.8 to 84.2 dB at 0.30 of the reference} -body {
    set bits [model_run3::bits $folder {} 1 {amplitude 0.3 frequency 100} 65536 0]
    set sndr [dict get [spectrum::sndr $bits 100e3 0.5 390 100.0] sndr_db]
    expr {$sndr > 83.8 && $sndr < 84.2 ? "in" : $sndr}
} -result in

test first-period {period 0 holds the loop equations' first states} -body {
    model_run3::bits $folder {} 1 {level 0.25} 4 1
    lindex [model_run3::read_states [file join $folder states.txt] 4] 0
} -result {-1 0.3125 0.1640625 0.5 0}

test clipped {a range of 0.5 clips the states at 0.5 and counts it} -body {
    model_run3::bits $folder {output_range 0.5} 1 {level 0.25} 64 1
    set rows [model_run3::read_states [file join $folder states.txt] 64]
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, abs([lindex $row 1]), abs([lindex $row 2]), abs([lindex $row 3]))}]
    }
    list $peak [expr {[lindex $rows end 4] > 0}]
} -result {0.5 1}

test slow-ota {an OTA of 0.3 MHz and 0.06 V/us moves the bitstream} -body {
    set ideal [model_run3::bits $folder {} 1 {amplitude 0.3 frequency 100} 2048 0]
    set slow [model_run3::bits $folder {ota_ugbw 0.3e6 ota_slew 0.06e6} 1 {amplitude 0.3 frequency 100} 2048 0]
    expr {$ideal ne $slow}
} -result 1

test unknown-parameter {a parameter of Serapha's model alone is refused} -body {
    model_run3::bits $folder {t_gap4 1e-9} 1 {level 0.25} 16 1
} -returnCodes error -match glob -result {unknown model parameter t_gap4}

test stable-known {the range ends below the smallest unstable level} -body {
    model_run3::stable_range [range_rows {0.7 {0.7 0.7 1.2 3}}]
} -result 0.6

test stable-either-sign {an unstable level of either sign sets the range} -body {
    list [model_run3::stable_range [range_rows {-0.6 {-0.6 -0.6 1.2 1} 0.7 {0.7 0.7 1.2 3}}]] \
        [model_run3::stable_range [range_rows {0.6 {0.6 0.6 1.2 1} -0.7 {-0.7 -0.7 1.2 3}}]]
} -result {0.5 0.5}

test stable-mean {a level whose mean misses the input by twice the tolerance is unstable} -body {
    model_run3::stable_range [range_rows {0.6 {0.6 0.62 0.9 0}}]
} -result 0.5

test stable-all {a table with no unstable level fails} -body {
    model_run3::stable_range [range_rows {}]
} -returnCodes error -match glob -result {*lies beyond it}

test stable-zero {a loop unstable at 0 fails} -body {
    model_run3::stable_range [range_rows {0.0 {0.0 0.3 1.2 5}}]
} -returnCodes error -match glob -result {*not stable at a DC input of 0}

test range-garbled {a garbled range table fails} -body {
    model_run3::read_range [write_case "level mean peak clipped\n0.5 0.5 x 0\n0.6 0.6 1 0\n0.0 0 0 0"]
} -returnCodes error -match glob -result {unparsed line*}

test range-missing {a missing range table fails} -body {
    model_run3::read_range [file join [temporaryDirectory] no_range.txt]
} -returnCodes error -match glob -result {no range table*}

test range-model {the ideal model at a range of 1.2 holds to 0.56} -body {
    model_run3::stable_range [model_run3::range $folder {output_range 1.2} 1 0.02 45 1024]
} -result 0.56

test recovery-known {states that settle 40 periods after the step recover there} -body {
    model_run3::recovery [state_rows 600 140 0.9] 100 0.5
} -result 40

test recovery-twice {states that settle 80 periods after the step take twice as long} -body {
    model_run3::recovery [state_rows 600 180 0.9] 100 0.5
} -result 80

test recovery-clipping {a loop that still clips late in the record fails} -body {
    set rows [state_rows 600 140 0.9]
    lset rows end 4 1
    model_run3::recovery $rows 100 0.5
} -returnCodes error -match glob -result {*still clips*}

test recovery-mean {a loop that converts another level fails} -body {
    model_run3::recovery [state_rows 600 140 0.9] 100 0.3
} -returnCodes error -match glob -result {*converts 0.3 as 0.50*}

test recovery-short {a step too near the end of the record fails} -body {
    model_run3::recovery [state_rows 600 140 0.9] 580 0.5
} -returnCodes error -match glob -result {*too short*}

test recovery-model {the model at a range of 1.2 recovers from 0.9 within 30 to 45 periods} -body {
    model_run3::bits $folder {output_range 1.2} 1 {level 0.9 level_after 0.3 step_at 1024} 4096 1 4096
    set periods [model_run3::recovery [model_run3::read_states [file join $folder states.txt] 4096] 1024 0.3]
    expr {$periods >= 30 && $periods <= 45 ? "in" : $periods}
} -result in

test overload-unclipped {the unclipped loop does not recover from 0.9} -body {
    model_run3::bits $folder {} 1 {level 0.9 level_after 0.3 step_at 1024} 4096 1 4096
    model_run3::recovery [model_run3::read_states [file join $folder states.txt] 4096] 1024 0.3
} -returnCodes error -match glob -result {*converts 0.3 as*}

file delete -force $folder
cleanupTests
