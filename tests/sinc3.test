# Tests of the sinc3 bench: its figures and the testbench's own comparisons
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches sinc3.tcl]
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

# The decimator with a planted patch applied to a copy
proc patched_copy {name patch} {
    set folder [::tcltest::makeDirectory $name]
    set copy [file join $folder sinc3.sv]
    file copy -force [file join $sinc3::root rtl sinc3.sv] $copy
    exec patch -s $copy [file join $::cases $patch] 2>@1
    return $copy
}

test figures-known {the three counts of a finished run} -body {
    sinc3::figures "word 3 at clock 511: 5, expected 4\nfailures = 2\ncompared = 300\nunknown_outputs = 1\nsinc3 testbench finished\n"
} -result {failures 2 compared 300 unknown_outputs 1}

test figures-missing {a run that printed no reset count fails} -body {
    sinc3::figures "failures = 0\ncompared = 300\nsinc3 testbench finished\n"
} -returnCodes error -match glob -result {*no unknown_outputs*}

test figures-garbled {a count that is not a whole number fails} -body {
    sinc3::figures "failures = x\ncompared = 300\nunknown_outputs = 0\nsinc3 testbench finished\n"
} -returnCodes error -match glob -result {*not a count*}

test figures-twice {a count printed twice fails} -body {
    sinc3::figures "failures = 0\nfailures = 1\ncompared = 300\nunknown_outputs = 0\nsinc3 testbench finished\n"
} -returnCodes error -match glob -result {*twice*}

test figures-unfinished {a run without its closing line fails} -body {
    sinc3::figures "failures = 0\ncompared = 300\nunknown_outputs = 0\n"
} -returnCodes error -match glob -result {*did not finish*}

test bench-clean {the decimator passes every comparison} -body {
    bench_run clean {}
} -result {failures 0 compared 330 unknown_outputs 0}

test bench-serapha-model {without a define the bench runs Serapha's model on the falling clock} -body {
    set text [exec iverilog -E {*}$sinc3::defines -o - [file join $sinc3::root {*}$sinc3::testbench]]
    list [regexp {serapha_model modulator} $text] [regexp {assign decimator_clk = ~clk;} $text] \
        [regexp {serapha3_model} $text]
} -result {1 1 0}

test bench-off-by-one {a word one too high is one failure} -body {
    bench_run off_by_one [list [clean_copy] [file join $cases sinc3_off_by_one.sv]]
} -result {failures 1 compared 330 unknown_outputs 0}

test bench-unknown-strobe {an unknown strobe is counted as one unknown output} -body {
    dict get [bench_run unknown_strobe [list [clean_copy] [file join $cases sinc3_unknown_strobe.sv]]] unknown_outputs
} -result 1

test bench-width-21 {registers cut to 21 bits fail on the word of 2^21} -body {
    dict get [bench_run width21 [list [patched_copy width21_rtl sinc3_width21.patch]]] failures
} -result 1

test bench-phase-126 {a word loaded at phase 126 fails on the first strobe} -body {
    dict get [bench_run phase126 [list [patched_copy phase126_rtl sinc3_phase126.patch]]] failures
} -result 1

test bench-no-decimator {a testbench that cannot compile fails} -body {
    bench_run missing [list [file join $cases no_such_file.sv]]
} -returnCodes error -match glob -result {*no_such_file*}

cleanupTests
