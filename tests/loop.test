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

# transistor rows are d x1 x2 u, stepped model rows d x1 x2 y
set transistor_rows {{1 0.1 -0.05 0.25} {-1 0.4 0.02 0.25} {1 0.2 -0.03 0.25} {-1 0.5 0.06 0.25}}
set model_rows {{1 0.1 -0.05 -1} {-1 0.4002 0.0199 1} {1 0.2 -0.0305 -1} {-1 0.5 0.06 1}}

proc compared {steps transistors tie} {
    set result [loop::compare $steps $transistors $tie]
    list [dict get $result bits_differ] [dict get $result ties] \
        [format %.5f [dict get $result state_error]] [dict get $result worst_period]
}

test compare-close {states within 5e-4 and equal decisions} -body {
    compared $model_rows $transistor_rows 1e-3
} -result {0 0 0.00050 2}

test compare-x1-first {the worst in x1, ahead of a smaller one in x2} -body {
    set rows $model_rows
    lset rows 1 1 0.4009
    compared $rows $transistor_rows 1e-3
} -result {0 0 0.00090 1}

test compare-x2-later {the worst in x2, after a smaller one in x1} -body {
    set rows $model_rows
    lset rows 3 2 0.0593
    compared $rows $transistor_rows 1e-3
} -result {0 0 0.00070 3}

test compare-sign {a state of the other sign shows its whole distance} -body {
    set rows $model_rows
    lset rows 2 2 0.03
    compared $rows $transistor_rows 1e-3
} -result {0 0 0.06000 2}

test compare-first-period {period 0 is the record's own and is not compared} -body {
    set rows $model_rows
    lset rows 0 1 0.3
    lset rows 0 3 1
    compared $rows $transistor_rows 1e-3
} -result {0 0 0.00050 2}

test compare-decision {a decision against the transistors' next bit is counted} -body {
    set rows $model_rows
    lset rows 1 3 -1
    compared $rows $transistor_rows 1e-3
} -result {1 0 0.00050 2}

test compare-decision-next {the decision is held against the next period's bit, not its own} -body {
    set rows $model_rows
    lset rows 2 3 1
    compared $rows $transistor_rows 1e-3
} -result {1 0 0.00050 2}

test compare-last {the last period's decision has no bit to meet} -body {
    set rows $model_rows
    lset rows 3 3 -1
    compared $rows $transistor_rows 1e-3
} -result {0 0 0.00050 2}

test compare-tie {a differing decision within the tie band of zero is a tie} -body {
    set rows $model_rows
    lset rows 1 3 -1
    list [compared $rows $transistor_rows 0.021] [compared $rows $transistor_rows 0.019]
} -result {{0 1 0.00050 2} {1 0 0.00050 2}}

test compare-tie-negative {the band holds on both sides of zero} -body {
    set rows $model_rows
    lset rows 2 3 1
    compared $rows $transistor_rows 0.031
} -result {0 2 0.00050 2}

test compare-bit {a model run on another bit than the transistors' fails} -body {
    set rows $model_rows
    lset rows 2 0 -1
    loop::compare $rows $transistor_rows 1e-3
} -returnCodes error -match glob -result {*period 2 with a bit of -1*}

test compare-short {a model table one period short fails} -body {
    loop::compare [lrange $model_rows 0 2] $transistor_rows 1e-3
} -returnCodes error -match glob -result {*3 periods and the transistors 4}

test compare-empty {no periods at all fail} -body {
    loop::compare {} {} 1e-3
} -returnCodes error -match glob -result {*0 periods*}

test compare-garbled {a state that is no number fails} -body {
    set rows $transistor_rows
    lset rows 1 2 nan
    loop::compare $model_rows $rows 1e-3
} -returnCodes error -match glob -result {unparsed state*}

test compare-band {a tie band that is no distance fails} -body {
    loop::compare $model_rows $transistor_rows -1e-3
} -returnCodes error -match glob -result {tie band*}

test tie-band {the band is the state_error row's limit} -body {
    loop::tie_band [write_case "\[\[spec\]\]\nname = \"bits_differ\"\nmax = 0\n\n\[\[spec\]\]\nname = \"state_error\"\nfigure = \"loop.state_error\"\nmax = 0.0004\n\n\[\[fault\]\]\nmax = 7\n"]
} -result 0.0004

test tie-band-project {the project's own configuration holds one positive limit} -body {
    expr {[loop::tie_band] > 0 && [loop::tie_band] < 0.01}
} -result 1

test tie-band-missing {a configuration without the row fails} -body {
    loop::tie_band [write_case "\[\[spec\]\]\nname = \"bits_differ\"\nmax = 0\n"]
} -returnCodes error -match glob -result {*0 state_error rows*}

test tie-band-no-max {a row without its limit fails} -body {
    loop::tie_band [write_case "\[\[spec\]\]\nname = \"state_error\"\nmin = 0\n"]
} -returnCodes error -match glob -result {*has no max}

test tie-band-twice {two rows of the name fail} -body {
    loop::tie_band [write_case "\[\[spec\]\]\nname = \"state_error\"\nmax = 1\n\[\[spec\]\]\nname = \"state_error\"\nmax = 2\n"]
} -returnCodes error -match glob -result {*2 state_error rows*}

test rows-mean {the mean of the d column} -body {
    loop::rows_mean $model_rows
} -result 0.0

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

# rows of the ideal loop at 0.25 from a first bit of 1, as the deck writes them
proc ideal_rows {count {x1 0.0} {x2 0.0}} {
    set y 1
    set states {}
    for {set n 0} {$n < $count} {incr n} {
        set d [expr {$y ? 1 : -1}]
        set x2 [expr {$x2 + 0.125 * $x1 - 0.125 * $d}]
        set y [expr {$x2 > 0}]
        set x1 [expr {$x1 + 0.0625 - 0.25 * $d}]
        lappend states [list $d $x1 $x2 0.25]
    }
    return $states
}

set steps_folder [file join [temporaryDirectory] steps]

test steps-ideal {the ideal model stepped over the ideal loop's record meets it} -body {
    set states [ideal_rows 64]
    set steps [model_run::steps $steps_folder {} $states 1]
    set result [loop::compare $steps $states 1e-4]
    list [dict get $result bits_differ] [dict get $result ties] [expr {[dict get $result state_error] < 1e-12}]
} -result {0 0 1}

# One step of the ideal loop moves x1 by a1 u - b1 d and x2 by a2 x1 - b2 d.
# A record that adds 0.001 to one x1 shows it in that period's x1, and the
# next period, which starts from it, shows it again in x1 and a2 times it,
# 0.000125, in x2. The period after that starts clean.
test steps-one-period {a lone error shows in its own period and the next only} -body {
    set states [ideal_rows 64]
    lset states 20 1 [expr {[lindex $states 20 1] + 0.001}]
    set steps [model_run::steps $steps_folder {} $states 1]
    list [format %.6f [expr {[lindex $steps 20 1] - [lindex $states 20 1]}]] \
        [format %.6f [expr {[lindex $steps 21 2] - [lindex $states 21 2]}]] \
        [format %.6f [expr {[lindex $steps 21 1] - [lindex $states 21 1]}]] \
        [format %.6f [expr {abs([lindex $steps 22 2] - [lindex $states 22 2]) + abs([lindex $steps 22 1] - [lindex $states 22 1])}]]
} -result {-0.001000 0.000125 0.001000 0.000000}

test steps-free {the free-running model keeps period 0's bit and follows the ideal loop from its states} -body {
    set states [ideal_rows 64 0.004 -0.002]
    set free [model_run::steps $steps_folder {} $states 0]
    list [lindex $free 0 0] [expr {[lmap row $free {lindex $row 0}] eq [lmap row $states {lindex $row 0}]}] \
        [format %.6f [lindex $free 63 1]] [format %.6f [lindex $states 63 1]]
} -result [list 1 1 [format %.6f [lindex [ideal_rows 64 0.004 -0.002] 63 1]] [format %.6f [lindex [ideal_rows 64 0.004 -0.002] 63 1]]]

test steps-free-parts {a free run from other states parts from the record} -body {
    set states [ideal_rows 64 0.004 -0.002]
    set free [model_run::steps $steps_folder {} [ideal_rows 64] 0]
    expr {[lmap row $free {lindex $row 0}] ne [lmap row $states {lindex $row 0}]}
} -result 1

test steps-short-record {a record of one period fails} -body {
    model_run::steps $steps_folder {} [lrange [ideal_rows 4] 0 0] 1
} -returnCodes error -match glob -result {*too short*}

test steps-garbled-record {a record row with no state fails} -body {
    set states [ideal_rows 4]
    lset states 2 2 inf
    model_run::steps $steps_folder {} $states 1
} -returnCodes error -match glob -result {*holds no state}

test steps-bad-bit {a record row whose bit is not +-1 fails} -body {
    set states [ideal_rows 4]
    lset states 1 0 0
    model_run::steps $steps_folder {} $states 1
} -returnCodes error -match glob -result {*no bit of +-1}

test steps-table-short {a stepped table one period short fails} -body {
    model_run::read_steps [write_case "n d x1 x2 y\n0 1 0.1 0.2 1\n"] 2
} -returnCodes error -match glob -result {*holds 1 periods, 2 expected}

test steps-table-garbled {a stepped row with a garbled decision fails} -body {
    model_run::read_steps [write_case "n d x1 x2 y\n0 1 0.1 0.2 x\n"] 1
} -returnCodes error -match glob -result {unparsed line*}

test steps-table-missing {a missing stepped table fails} -body {
    model_run::read_steps [file join [temporaryDirectory] no_steps.txt] 1
} -returnCodes error -match glob -result {no stepped model table*}

test figures-all {every figure of a run that the ideal model meets} -body {
    set states [ideal_rows 256]
    set steps [model_run::steps $steps_folder {} $states 1]
    set free [model_run::steps $steps_folder {} $states 0]
    set figures [loop::figures {mean 0.2421875 power_uw 4.9} $states $steps $free 1e-4]
    list [dict keys $figures] [dict get $figures bits_differ] [dict get $figures model_gap] \
        [expr {[dict get $figures state_error] < 1e-12}] [dict get $figures filter_error]
} -result {{mean power_uw filter_error model_mean model_gap bits_differ ties state_error worst_period} 0 0.0 1 0.0}

test figures-free-start {a free run that does not start on the transistors' first bit fails} -body {
    set states [ideal_rows 256]
    set free [lmap row $states {list [expr {-[lindex $row 0]}] 0 0 1}]
    loop::figures {mean 0.2421875 power_uw 4.9} $states $states $free 1e-4
} -returnCodes error -match glob -result {*first bit}

test figures-mean {a state table that disagrees with the printed mean fails} -body {
    set states [ideal_rows 256]
    loop::figures {mean 0.25 power_uw 4.9} $states $states $states 1e-4
} -returnCodes error -match glob -result {*disagree}

test figures-short {a run that recorded 40 periods fails} -body {
    set states [ideal_rows 40]
    loop::figures {mean 0.25 power_uw 4.9} $states $states $states 1e-4
} -returnCodes error -match glob -result {*40 periods, 256 expected}

# The first 40 periods of a tt loop run and the model parameters of that run.
# The model as derived must meet both rows there, and each of the three
# wrong models of the model document must miss state_error.
proc case_states {name} {
    set channel [open [file join $loop::root tests cases ${name}_record.txt] r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {![string match "# written by scripts/loop_case.tcl from *" [lindex $lines 0]]} {
        error "the record names no run"
    }
    return [loop_filter::read_states [write_case [join [lrange $lines 1 end] "\n"]]]
}

proc case_figures {changes} {
    set states [case_states loop_tt]
    set params [model_params::from_log [file join $loop::root tests cases loop_tt_params.txt]]
    set params [dict merge $params $changes]
    set steps [model_run::steps [file join [temporaryDirectory] case] $params $states 1]
    set result [loop::compare $steps $states [loop::tie_band]]
    set verdict [expr {[dict get $result state_error] <= [loop::tie_band] && [dict get $result bits_differ] == 0 ? "met" : "missed"}]
    list [format %.3g [dict get $result state_error]] [dict get $result bits_differ] $verdict
}

test case-record {the record holds 40 periods of the run it names} -body {
    llength [case_states loop_tt]
} -result 40

test case-derived {the model as derived meets both rows on the tt record} -body {
    case_figures {}
} -result {0.000127 0 met}

test case-cs1 {Cs1 2 percent too large misses state_error} -body {
    set params [model_params::from_log [file join $loop::root tests cases loop_tt_params.txt]]
    case_figures [list cs1 [expr {1.02 * [dict get $params cs1]}]]
} -result {0.00631 0 missed}

test case-gain {an OTA gain of 300 misses state_error} -body {
    case_figures {ota_gain 300}
} -result {0.00135 0 missed}

test case-slow-ota {an OTA of 0.3 MHz and 0.06 V/us misses state_error} -body {
    case_figures {ota_ugbw 0.3e6 ota_slew 0.06e6}
} -result {0.0104 0 missed}

test case-params-missing {a parameter file without the OTA gain fails} -body {
    model_params::from_log [write_case "cs1 = 7.5e-13\n"]
} -returnCodes error -match glob -result {*printed 0 times*}

test rerun-missing {a comparison on a run folder without its log fails} -body {
    loop::rerun [file join [temporaryDirectory] no_run] [file join [temporaryDirectory] no_out] {}
} -returnCodes error -match glob -result {couldn't open*loop_run.log*}

file delete -force $steps_folder
file delete -force [file join [temporaryDirectory] case]
file delete [file join [temporaryDirectory] loop_run.sp]
cleanupTests
