# Tests of the loop bench's deck and its reading of the run log
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches loop.tcl]
source [file join [file dirname [info script]] helpers.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test figures-read {both figures come back with their values} -body {
    set log [write_case "Circuit: loop\nmean = 0.2421875\npower_uw = 4.94\nngspice done\n"]
    loop::read_figures $log {mean power_uw}
} -result {mean 0.2421875 power_uw 4.94}

test figure-missing {a run that stopped before its mean fails} -body {
    set log [write_case "power_uw = 4.94\nError: timestep too small\n"]
    loop::read_figures $log {mean power_uw}
} -returnCodes error -match glob -result {*mean 0 times*}

test figure-twice {a mean printed twice is not taken} -body {
    set log [write_case "mean = 0.25\nmean = 0.24\npower_uw = 4.94\n"]
    loop::read_figures $log {mean power_uw}
} -returnCodes error -match glob -result {*mean 2 times*}

test figure-garbled {a mean that is not a number fails} -body {
    set log [write_case "mean = nan(0x1)\npower_uw = 4.94\n"]
    loop::read_figures $log {mean power_uw}
} -returnCodes error -match glob -result {*unparsed mean*}

test deck-header-param {a parameter from the header replaces the deck's own default} -body {
    set header [write_case "* tt\n.temp 27\n.param vdd=1.2\n.param vin_cm=0.5\n"]
    set deck [file join [temporaryDirectory] loop_run.sp]
    loop::write_deck $deck $header /nowhere/cells.spice
    set text [read_text $deck]
    list [regexp -line {^\.param vin_cm=} $text] [regexp -line {^\.param vin_diff=} $text] \
        [regexp -line "^\\.include $header\$" $text] [string match {*$ROOT*} $text]
} -result {0 1 1 0}

test deck-default-param {without --at the deck keeps its own common mode} -body {
    set header [write_case "* tt\n.param vdd=1.2\n.param vddd=1.2\n"]
    set deck [file join [temporaryDirectory] loop_run.sp]
    loop::write_deck $deck $header /nowhere/cells.spice
    regexp -line {^\.param vin_cm=0\.6$} [read_text $deck]
} -result 1

test deck-missing-header {a missing header fails} -body {
    loop::write_deck [file join [temporaryDirectory] loop_run.sp] /nowhere/header.spice /nowhere/cells.spice
} -returnCodes error -match glob -result {*no such file*}

test gap-both-orders {the gap is the same distance whichever mean is larger} -body {
    list [format %.4f [loop::gap 0.2421875 0.2578125]] [format %.4f [loop::gap 0.2578125 0.2421875]]
} -result {0.0156 0.0156}

test gap-sign {a mean of the other sign shows as a large gap} -body {
    format %.3f [loop::gap -0.2421875 0.2421875]
} -result 0.484

test gap-garbled {a mean that is not a number fails} -body {
    loop::gap 0.24 nan
} -returnCodes error -match glob -result {*not a mean*}

test gap-out-of-range {a mean beyond one is refused} -body {
    loop::gap 0.24 62
} -returnCodes error -match glob -result {*not a mean*}

file delete [file join [temporaryDirectory] loop_run.sp]
cleanupTests
