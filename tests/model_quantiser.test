# Tests of the quantiser deck, on stand-in blocks with a known threshold
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model params.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# Runs benches/model/quantiser.sp on the stand-in blocks with the given
# threshold and OTA output difference, and returns the deck's threshold
# figure.
proc quantiser_threshold {threshold x2} {
    set channel [open [file join [file dirname [info script]] cases quantiser_blocks.spice] r]
    set template [read $channel]
    close $channel
    set netlist [write_case [string map [list @THRESHOLD@ $threshold @X2@ $x2] $template]]
    set header [write_case ".param vdd=1.2\n.param vddd=1.2\n"]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set folder [file join [temporaryDirectory] quantiser_[incr ::quantiser_runs]]
    set log [model_params::simulate $folder quantiser benches/model/quantiser.sp]
    return [model_params::figure $log threshold_v]
}
set ::quantiser_runs 0

test positive {a threshold of +1.5 mV is found within the 50 uV step, not moved by the OTA's difference} -body {
    set found [quantiser_threshold 1.5e-3 3e-3]
    expr {abs($found - 1.5e-3) < 50e-6}
} -result 1

test negative {a threshold of -1.2 mV is found with its sign} -body {
    set found [quantiser_threshold -1.2e-3 -0.7e-3]
    expr {abs($found + 1.2e-3) < 50e-6}
} -result 1

test outside {a threshold beyond the charge's reach prints no figure and fails} -body {
    quantiser_threshold 30e-3 0.0
} -returnCodes error -match glob -result {*threshold_v*}

test no-netlist {a run without its netlist fails} -body {
    set ::env(SIGNOFF_NETLIST) /nowhere/cells.spice
    model_params::simulate [file join [temporaryDirectory] quantiser_none] quantiser benches/model/quantiser.sp
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST*}

foreach folder [glob -nocomplain -directory [temporaryDirectory] quantiser_*] {
    file delete -force $folder
}
cleanupTests
