# Tests of the error budget's noise figures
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

cleanupTests
