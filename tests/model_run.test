# Tests of the model runner and of the ideal model's known figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model run.tcl]
source [file join [file dirname [info script]] .. model spectrum.tcl]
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

# The shared OTA. Each case keeps the ideal gain, so only settling and slew
# move the SNDR. The budget's OTA is the tt figures of the model bench.
set sine {amplitude 0.3 frequency 100}
set slow_ota {ota_ugbw 0.3e6 ota_slew 0.06e6}
set budget_ota {cs1 7.499e-13 cf1 2.9997e-12 cs2 1.2499e-13 cf2 9.9988e-13 cp 1.907e-13
    ota_ugbw 1.343e6 ota_slew 6.41e5 t_phase1 4.9784e-6 t_phase2 4.9785e-6 t_gap1 21.6e-9 t_gap2 21.6e-9}

proc sndr_of {folder params} {
    global sine
    set bits [model_run::bits $folder $params 1 $sine 65536 0]
    return [dict get [spectrum::sndr $bits 100e3 0.5 390 100.0] sndr_db]
}

test slow-ota {an OTA of 0.3 MHz and 0.06 V/us loses more than 10 dB} -body {
    set loss [expr {[sndr_of $folder {}] - [sndr_of $folder $slow_ota]}]
    expr {$loss > 10.0 ? "lost" : "only $loss dB lost"}
} -result lost

test budget-ota {the budget's OTA loses less than 0.5 dB} -body {
    set loss [expr {[sndr_of $folder {}] - [sndr_of $folder $budget_ota]}]
    expr {$loss < 0.5 ? "kept" : "$loss dB lost"}
} -result kept

# A copy of the model in which each phase settles from its own integrator's
# last value, as if it had an OTA of its own, must not pass the slow case.
test own-start {settling from the integrator's own value hides the slow OTA} -body {
    set channel [open [file join $model_run::root model serapha.sv] r]
    set text [read $channel]
    close $channel
    set count [regsub -all {drift\(t_gap[12]\);\n\s*settle\(ota_out, \(cf([12])} $text {settle(x\1, (cf\1} mutated]
    set copy [file join [temporaryDirectory] own_start]
    file mkdir $copy
    set channel [open [file join $copy serapha.sv] w]
    puts -nonewline $channel $mutated
    close $channel
    set saved $model_run::root
    file mkdir [file join $copy model]
    file rename -force [file join $copy serapha.sv] [file join $copy model serapha.sv]
    file copy -force [file join $saved model run_tb.sv] [file join $copy model run_tb.sv]
    set model_run::root $copy
    set failed [catch {sndr_of $folder $slow_ota} slow]
    set model_run::root $saved
    file delete -force $copy
    if {$failed} {
        error $slow
    }
    list $count [expr {[sndr_of $folder {}] - $slow < 10.0}]
} -result {2 1}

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
