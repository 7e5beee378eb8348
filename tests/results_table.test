# Tests of the datasheet's results table
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts results_table.tcl]
source [file join [file dirname [info script]] helpers.tcl]

set header "row,where,value,unit,netlist"

test corner-value {a corner's one figure is shown} -body {
    set values [results::read_values [write_case "$header\ngain,tt,69.849,dB,extracted\ngain,slow,69.33,dB,extracted\n"]]
    list [results::cell $values gain tt] [results::cell $values gain slow] [results::cell $values gain fast]
} -result {69.85 69.33 {}}

test sample-range {samples under a corner show as their range, in either order} -body {
    set values [results::read_values [write_case "$header\nmean,tt sample 1,0.25,,x\nmean,tt sample 2,0.2422,,x\n"]]
    set other [results::read_values [write_case "$header\nmean,tt sample 1,0.2422,,x\nmean,tt sample 2,0.25,,x\n"]]
    list [results::cell $values mean tt] [results::cell $other mean tt]
} -result {{0.2422 to 0.25} {0.2422 to 0.25}}

test empty-value {a row that gave no value says so} -body {
    results::cell [results::read_values [write_case "$header\nmean,tt,,,x\n"]] mean tt
} -result {no value}

test garbled-value {a value that is no number fails} -body {
    results::read_values [write_case "$header\nmean,tt,0.2x,,x\n"]
} -returnCodes error -match glob -result {unparsed value*}

test wrong-header {a file of another layout fails} -body {
    results::read_values [write_case "name,value\nmean,0.25\n"]
} -returnCodes error -match glob -result {unexpected header*}

test missing-file {a missing run fails} -body {
    results::read_values /nowhere/values.csv
} -returnCodes error -match glob -result {no file*}

test limits {both bounds, the unit and a stretch row are written out} -body {
    list [results::limit {min 0.23 max 0.27 unit {} stretch false}] \
        [results::limit {min 68 max {} unit dB stretch true}]
} -result {{at least 0.23, at most 0.27} {at least 68 dB (stretch)}}

cleanupTests
