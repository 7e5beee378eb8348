# Tests of the error budget's noise figures and the tone step's slices
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_figures.tcl]

test noise-from-sndr {70 dB at 0.30 of a 0.6 V reference is 40.25 uVrms} -body {
    format %.2f [noise_uvrms {vref 0.6} 70.0]
} -result 40.25

test noise-6db {6.02 dB less SNDR is twice the noise} -body {
    format %.3f [expr {[noise_uvrms {vref 0.6} 64.0] / [noise_uvrms {vref 0.6} 70.0]}]
} -result 1.995

test added-power {30 uV over 18 uV of quantisation adds 24 uV} -body {
    format %.1f [added_uvrms 30.0 18.0]
} -result 24.0

test added-below {a total under the quantisation noise adds nothing} -body {
    added_uvrms 17.0 18.0
} -result 0.0

test added-negative {a negative figure fails} -body {
    added_uvrms -1.0 18.0
} -returnCodes error -result {negative noise figure}

# 65 bins of 0 to 32 kHz at fs = 64 kHz, a power of 1 a bin below 20 kHz
# and 100 from there on
proc step_powers {} {
    set powers {}
    for {set bin 0} {$bin < 65} {incr bin} {
        lappend powers [expr {$bin < 40 ? 1.0 : 100.0}]
    }
    return $powers
}

test slices-known {slices of 4 kHz over a step at 20 kHz read 0 and 20 dB} -body {
    lmap {f level} [slice_levels [step_powers] 64e3 8e3 28e3 4e3] {format "%.0f %.1f" $f $level}
} -result {{8000 0.0} {12000 0.0} {16000 0.0} {20000 20.0} {24000 20.0}}

test step-known {the step is found at 20 kHz, not a slice early or late} -body {
    format %.0f [largest_step [slice_levels [step_powers] 64e3 4e3 28e3 4e3]]
} -result 20000

test step-falling {a fall in power is no step: the largest rise is the small one} -body {
    largest_step {0 20.0 1 21.0 2 5.0 3 4.0}
} -result 1

test step-order {the larger of two rises wins in either order} -body {
    list [largest_step {0 0.0 1 3.0 2 3.0 3 10.0}] [largest_step {0 0.0 1 7.0 2 7.0 3 10.0}]
} -result {3 1}

test step-garbled {a level that is not a number fails} -body {
    largest_step {0 0.0 1 x 2 3.0}
} -returnCodes error -result {slice level 'x' is not a number}

test step-short {one slice has no step} -body {
    largest_step {0 0.0}
} -returnCodes error -match glob -result {at least two slices*}

test slices-garbled {a bin power that is not a number fails} -body {
    set powers [step_powers]
    lset powers 30 x
    slice_levels $powers 64e3 4e3 28e3 4e3
} -returnCodes error -match glob -result {*not a power}

test slices-beyond {a slice above fs/2 fails} -body {
    slice_levels [step_powers] 64e3 28e3 40e3 4e3
} -returnCodes error -match glob -result {*no bin below fs/2}

cleanupTests
