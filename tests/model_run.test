# Tests of the model runner and of the ideal model's known figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches model_run.tcl]
source [file join [file dirname [info script]] .. benches model_spectrum.tcl]
source [file join [file dirname [info script]] helpers.tcl]

set folder [file join [temporaryDirectory] run]

test reset-mean {256 cycles from reset at 0.25 give the ideal loop's 0.2422} -body {
    model_run::mean [model_run::bits $folder {} 1 {level 0.25} 256 1]
} -result 0.2421875

test negative-level {a negative level gives a negative mean} -body {
    expr {[model_run::mean [model_run::bits $folder {} 1 {level -0.25} 256 1]] < -0.23}
} -result 1

test ideal-sqnr {the ideal loop gives 73.8 to 74.0 dB at 0.30 of the reference} -body {
    set bits [model_run::bits $folder {} 1 {amplitude 0.3 frequency 100} 65536 0]
    set sndr [dict get [spectrum::sndr $bits 100e3 0.5 390 100.0] sndr_db]
    expr {$sndr > 73.6 && $sndr < 74.2}
} -result 1

test low-gain {an OTA gain of 20 moves the bitstream} -body {
    set ideal [model_run::bits $folder {} 1 {amplitude 0.3 frequency 100} 2048 0]
    set leaky [model_run::bits $folder {ota_gain 20} 1 {amplitude 0.3 frequency 100} 2048 0]
    expr {$ideal ne $leaky}
} -result 1

test seeded-noise {the same seed repeats a noisy run, another seed does not} -body {
    set params {white_vrms 2e-3}
    set first [model_run::bits $folder $params 5 {level 0.1} 512 1]
    set again [model_run::bits $folder $params 5 {level 0.1} 512 1]
    set other [model_run::bits $folder $params 6 {level 0.1} 512 1]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test offset-sign {a comparator offset of either sign moves the reset run} -body {
    set plain [model_run::bits $folder {} 1 {level 0.0} 64 1]
    set up [model_run::bits $folder {comparator_offset 0.05} 1 {level 0.0} 64 1]
    set down [model_run::bits $folder {comparator_offset -0.05} 1 {level 0.0} 64 1]
    list [expr {$plain ne $up}] [expr {$plain ne $down}] [expr {$up ne $down}]
} -result {1 1 1}

test unknown-parameter {an unknown parameter fails} -body {
    model_run::bits $folder {ota_gian 1000} 1 {level 0.25} 16 1
} -returnCodes error -match glob -result {unknown model parameter ota_gian}

test garbled-parameter {a parameter that is no number fails} -body {
    model_run::bits $folder {ota_gain high} 1 {level 0.25} 16 1
} -returnCodes error -match glob -result {model parameter ota_gain is not a number*}

test bad-count {a sample count of zero fails} -body {
    model_run::bits $folder {} 1 {level 0.25} 0 1
} -returnCodes error -match glob -result {sample count*}

test short-bitstream {a bitstream shorter than asked fails} -body {
    model_run::read_bits [write_case "1\n-1\n1"] 4
} -returnCodes error -match glob -result {*holds 3 bits, 4 expected}

test unknown-bit {an unknown bit fails} -body {
    model_run::read_bits [write_case "1\n0\n-1"] 3
} -returnCodes error -match glob -result {bit '0'*}

test missing-bitstream {a missing bitstream fails} -body {
    model_run::read_bits [file join [temporaryDirectory] no_bits.txt] 3
} -returnCodes error -match glob -result {no bitstream*}

file delete -force $folder
cleanupTests
