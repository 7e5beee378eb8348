# Tests of the summary line that make loop prints
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts sim.tcl]
source [file join [file dirname [info script]] helpers.tcl]

test summary-figures {mean, power and run time come from the log and the clock} -body {
    set log [write_case "Circuit: loop\nmean = 0.2421875\npower_uw = 4.94\n"]
    sim::loop_summary $log tt 6.25
} -result {loop at tt: mean 0.2422, power 4.94 uW, run time 6.2 min}

test summary-no-power {a log without its power fails} -body {
    set log [write_case "mean = 0.25\nError: timestep too small\n"]
    sim::loop_summary $log tt 1.0
} -returnCodes error -match glob -result {*power_uw 0 times*}

test summary-no-log {a run that left no log fails} -body {
    sim::loop_summary /nowhere/loop_run.log tt 1.0
} -returnCodes error -match glob -result {*no such file*}

test folder-serapha {Serapha's runs keep their folder} -body {
    sim::folder signoff/serapha.toml model tt
} -result build/sim_model_tt

test folder-variant {the variant's runs go to a folder of their own} -body {
    sim::folder signoff/serapha3.toml loop slow
} -result build/sim_serapha3_loop_slow

test missing-config {a configuration that is not there fails} -body {
    sim::run loop tt signoff/nokit.toml
} -returnCodes error -match glob -result {no configuration*}

cleanupTests
