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

# model rows are d x1 x2, transistor rows d x1 x2 u
set model_rows {{-1 0.3125 0.125} {1 0.125 0.0390625} {1 -0.0625 -0.0703125}}
set transistor_rows {{-1 0.3120 0.1260 0.25} {1 0.1252 0.0385 0.25} {1 -0.0630 -0.0700 0.25}}

test compare-close {equal bits and states within 1e-3 of each other} -body {
    set result [loop::compare $model_rows $transistor_rows]
    list [dict get $result bits_differ] [format %.5f [dict get $result state_error]] [dict get $result in_step]
} -result {0 0.00100 3}

test compare-orders {the comparison reads the same in both orders} -body {
    set flipped [lmap row $transistor_rows {lrange $row 0 2}]
    set other [lmap row $model_rows {concat $row 0.25}]
    expr {[loop::compare $model_rows $transistor_rows] eq [loop::compare $flipped $other]}
} -result 1

test compare-bit {a differing bit is counted, and the states from it on are not} -body {
    set rows $transistor_rows
    lset rows 1 0 -1
    lset rows 1 1 0.6252
    lset rows 2 0 -1
    set result [loop::compare $model_rows $rows]
    list [dict get $result bits_differ] [format %.4f [dict get $result state_error]] [dict get $result in_step]
} -result {2 0.0010 1}

test compare-first-bit {runs that part at the first period fail} -body {
    set rows $transistor_rows
    lset rows 0 0 1
    loop::compare $model_rows $rows
} -returnCodes error -match glob -result {*part at the first period*}

test compare-x2 {an error in x2 alone is found} -body {
    set rows $transistor_rows
    lset rows 2 2 -0.0803125
    format %.4f [dict get [loop::compare $model_rows $rows] state_error]
} -result 0.0100

test compare-short {a transistor table one period short fails} -body {
    loop::compare $model_rows [lrange $transistor_rows 0 1]
} -returnCodes error -match glob -result {*3 periods and the transistors 2}

test compare-empty {no periods at all fail} -body {
    loop::compare {} {}
} -returnCodes error -match glob -result {*0 periods*}

test compare-garbled {a state that is no number fails} -body {
    set rows $transistor_rows
    lset rows 0 1 nan
    loop::compare $model_rows $rows
} -returnCodes error -match glob -result {unparsed state*}

test rows-mean {the mean of the d column} -body {
    loop::rows_mean $model_rows
} -result 0.3333333333333333

test model-states {the model's state rows come back as d x1 x2} -body {
    model_run::read_states [write_case "n d x1 x2\n0 -1 0.3125 0.125\n1 1 0.125 0.0390625\n"] 2
} -result {{-1 0.3125 0.125} {1 0.125 0.0390625}}

test model-states-short {a model state table one period short fails} -body {
    model_run::read_states [write_case "n d x1 x2\n0 -1 0.3125 0.125\n"] 2
} -returnCodes error -match glob -result {*holds 1 periods, 2 expected}

test model-states-order {a period out of order fails} -body {
    model_run::read_states [write_case "n d x1 x2\n1 -1 0.3125 0.125\n0 1 0.125 0.0390625\n"] 2
} -returnCodes error -match glob -result {unparsed line*}

test model-states-bit {a bit that is not +-1 fails} -body {
    model_run::read_states [write_case "n d x1 x2\n0 0 0.3125 0.125\n"] 1
} -returnCodes error -match glob -result {unparsed line*}

test model-states-header {a table without its header fails} -body {
    model_run::read_states [write_case "0 -1 0.3125 0.125\n"] 1
} -returnCodes error -match glob -result {unexpected header*}

# rows of the ideal loop at 0.25 from a first bit of 1, as the deck and the
# model write them
proc ideal_rows {count} {
    set x1 0.0
    set x2 0.0
    set y 1
    set states {}
    set model {}
    for {set n 0} {$n < $count} {incr n} {
        set d [expr {$y ? 1 : -1}]
        set x2 [expr {$x2 + 0.125 * $x1 - 0.125 * $d}]
        set y [expr {$x2 > 0}]
        set x1 [expr {$x1 + 0.0625 - 0.25 * $d}]
        lappend states [list $d $x1 $x2 0.25]
        lappend model [list $d $x1 $x2]
    }
    return [list $states $model]
}

test figures-all {every figure of a run in step} -body {
    lassign [ideal_rows 256] states model
    set figures [loop::figures {mean 0.2421875 power_uw 4.9} $states $model]
    list [dict keys $figures] [dict get $figures bits_differ] [dict get $figures model_gap] \
        [dict get $figures in_step] [dict get $figures filter_error]
} -result {{mean power_uw filter_error model_mean model_gap bits_differ state_error in_step} 0 0.0 40 0.0}

test compare-window {states after the first 40 periods are not compared} -body {
    lassign [ideal_rows 256] states model
    lset states 40 2 [expr {[lindex $states 40 2] + 0.1}]
    lset states 39 1 [expr {[lindex $states 39 1] - 0.002}]
    set result [loop::compare $model $states]
    list [dict get $result bits_differ] [format %.4f [dict get $result state_error]] [dict get $result in_step]
} -result {0 0.0020 40}

test figures-mean {a state table that disagrees with the printed mean fails} -body {
    lassign [ideal_rows 256] states model
    loop::figures {mean 0.25 power_uw 4.9} $states $model
} -returnCodes error -match glob -result {*disagree}

test figures-short {a run that recorded 40 periods fails} -body {
    lassign [ideal_rows 40] states model
    loop::figures {mean 0.25 power_uw 4.9} $states $model
} -returnCodes error -match glob -result {*40 periods, 256 expected}

# The model's own reset run: the first register load is the reset decision.
test model-reset-decision {the reset decision is the first bit, and the ideal loop follows from it} -body {
    set folder [file join [temporaryDirectory] reset_decision]
    set plain [model_run::bits $folder {} 1 {level 0.25} 4 1]
    set states [model_run::read_states [file join $folder states.txt] 4]
    set other [model_run::bits $folder {reset_decision 1} 1 {level 0.25} 4 1]
    file delete -force $folder
    list $plain [lindex $states 0] $other
} -result {{-1 1 1 -1} {-1 0.3125 0.125} {1 -1 -1 1}}

file delete [file join [temporaryDirectory] loop_run.sp]
cleanupTests
