# Tests of Serapha3's sinc3 bench: the decimator on SCLK around the variant's model
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches serapha3 sinc3.tcl]
source [file join [file dirname [info script]] helpers.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# The decimator renamed, so that a planted case can wrap it
proc clean_copy {} {
    set channel [open [file join $sinc3::root rtl sinc3.sv] r]
    set text [read $channel]
    close $channel
    if {[regsub {module sinc3 \(} $text {module sinc3_clean (} text] != 1} {
        error "no module sinc3 to rename"
    }
    return [::tcltest::makeFile $text sinc3_clean.sv]
}

proc bench_run {name sources} {
    return [sinc3::run [::tcltest::makeDirectory $name] $sources]
}

proc patched_copy {name patch} {
    set folder [::tcltest::makeDirectory $name]
    set copy [file join $folder sinc3.sv]
    file copy -force [file join $sinc3::root rtl sinc3.sv] $copy
    exec patch -s $copy [file join $::cases $patch] 2>@1
    return $copy
}

test figures-known {the three counts of a finished run} -body {
    sinc3::figures "failures = 2\ncompared = 300\nunknown_outputs = 1\nsinc3 testbench finished\n"
} -result {failures 2 compared 300 unknown_outputs 1}

test figures-garbled {a count that is not a whole number fails} -body {
    sinc3::figures "failures = 0x\ncompared = 300\nunknown_outputs = 0\nsinc3 testbench finished\n"
} -returnCodes error -match glob -result {*not a count*}

test figures-unfinished {a run without its closing line fails} -body {
    sinc3::figures "failures = 0\ncompared = 300\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {*did not finish*}

test bench-clean {the decimator on SCLK passes every comparison} -body {
    bench_run clean {}
} -result {failures 0 compared 330 unknown_outputs 0}

test bench-variant-model {the bench runs Serapha3's model on SCLK} -body {
    set text [exec iverilog -E {*}$sinc3::defines -o - [file join $sinc3::root {*}$sinc3::testbench]]
    list [regexp {serapha3_model modulator} $text] [regexp {assign decimator_clk = sclk;} $text] \
        [regexp {serapha_model modulator} $text]
} -result {1 1 0}

test bench-off-by-one {a word one too high is one failure} -body {
    bench_run off_by_one [list [clean_copy] [file join $cases sinc3_off_by_one.sv]]
} -result {failures 1 compared 330 unknown_outputs 0}

test bench-width-21 {registers cut to 21 bits fail on the word of 2^21} -body {
    expr {[dict get [bench_run width21 [list [patched_copy width21_rtl sinc3_width21.patch]]] failures] > 0}
} -result 1

test bench-phase-126 {a word loaded at phase 126 fails on the first strobe} -body {
    dict get [bench_run phase126 [list [patched_copy phase126_rtl sinc3_phase126.patch]]] failures
} -result 1

test bench-no-decimator {a testbench that cannot compile fails} -body {
    bench_run missing [list [file join $cases no_such_file.sv]]
} -returnCodes error -match glob -result {*no_such_file*}

cleanupTests
