# Tests of the model's parameter derivations and log parsers
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model params.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# sc_network with the given units of 9.075 um on each capacitor's nodes
proc network {cs1 cf1 cs2 cf2 {extra {}}} {
    set lines [list "* other" ".subckt other A B" "xc0 c1tp c1bp cap_cmim w=9.075u l=9.075u" ".ends other"]
    lappend lines ".subckt sc_network INP INN VSS"
    foreach {count plus minus} [list $cs1 c1tp c1bp $cf1 f1op f1sp $cs2 c2tp c2bp $cf2 f2sp f2op] {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines "xc${plus}$i $plus $minus cap_cmim w=9.075u l=9.075u ; unit"
        }
    }
    lappend lines {*}$extra
    lappend lines "xother a b cap_cmim w=20u l=20u" ".ends sc_network"
    return [join $lines "\n"]
}

test units {units are counted on each capacitor's nodes, in either order} -body {
    set geometry [model_params::capacitor_geometry [write_case [network 6 24 1 8]]]
    lmap name {cs1 cf1 cs2 cf2} {lindex [dict get $geometry $name] 2}
} -result {6 24 1 8}

test capacitance {one unit at the typical density is 124.99 fF} -body {
    set geometry [model_params::capacitor_geometry [write_case [network 6 24 1 8]]]
    list [format %.2f [expr {1e15 * [model_params::capacitance [dict get $geometry cs2] 1.5e-15]}]] \
        [format %.2f [expr {1e15 * [model_params::capacitance [dict get $geometry cs1] 1.65e-15]}]]
} -result {124.99 824.03}

test missing-capacitor {a network without Cf2 fails} -body {
    model_params::capacitor_geometry [write_case [network 6 24 1 0]]
} -returnCodes error -match glob -result {no cf2 units*}

test missing-network {a netlist without sc_network fails} -body {
    model_params::capacitor_geometry [write_case ".subckt ota A B\n.ends ota"]
} -returnCodes error -match glob -result {no sc_network*}

test garbled-unit {a unit without its width fails} -body {
    model_params::capacitor_geometry [write_case [network 6 24 1 8 {"xbad c1tp c1bp cap_cmim l=9u"}]]
} -returnCodes error -match glob -result {unparsed cap_cmim*}

test figure {a figure printed once is read} -body {
    model_params::figure "x\nslew_v_per_s = 6.5e5\ny = 2" slew_v_per_s
} -result 6.5e5

test figure-twice {a figure printed twice fails} -body {
    model_params::figure "offset_v = 1e-5\noffset_v = 2e-5" offset_v
} -returnCodes error -match glob -result {offset_v is printed 2 times*}

test figure-missing {a missing figure fails} -body {
    model_params::figure "slew: 2 edges not measured" slew_v_per_s
} -returnCodes error -match glob -result {slew_v_per_s is printed 0 times*}

test figure-garbled {a figure that is no number fails} -body {
    model_params::figure "offset_v = nan(ind)" offset_v
} -returnCodes error -match glob -result {offset_v is not a number*}

test crossing {a crossing in MHz is read in Hz} -body {
    model_params::crossing "loop1: unity crossing at 0.993078 MHz\nloop2: unity crossing at 0.5 MHz" loop2
} -result 500000.0

test crossing-extrapolated {a loop under unity from 10 kHz gives its dominant-pole crossing} -body {
    model_params::crossing "loop1: under unity from 10 kHz, extrapolated crossing at 2.5e-09 MHz\nloop2: unity crossing at 0.5 MHz" loop1
} -result 0.0025

test crossing-twice {a phase with a found and an extrapolated crossing fails} -body {
    model_params::crossing "loop1: unity crossing at 0.9 MHz\nloop1: under unity from 10 kHz, extrapolated crossing at 0.001 MHz" loop1
} -returnCodes error -match glob -result {no single unity crossing of loop1*}

test crossing-missing {a phase with no margin fails} -body {
    model_params::crossing "loop1: no margin, 3 unity crossings" loop1
} -returnCodes error -match glob -result {no single unity crossing of loop1*}

test bandwidth {each crossing is divided by its own feedback factor and the slower one taken} -body {
    # beta1 = 1 / (1 + 0.125 + 0.2) = 0.75472, beta2 = 3 / (3 + 0.75 + 0.2) = 0.75949
    set caps {0.75e-12 3e-12 0.125e-12 1e-12 0.2e-12}
    list [format %.4g [model_params::bandwidth 1e6 2e6 {*}$caps]] \
        [format %.4g [model_params::bandwidth 2e6 1e6 {*}$caps]]
} -result {1.325e+06 1.317e+06}

test bandwidth-cp {the summing-node capacitance sets the feedback factor} -body {
    set caps {0.75e-12 3e-12 0.125e-12 1e-12}
    format %.4g [expr {[model_params::bandwidth 1e6 1e6 {*}$caps 0.3e-12] / [model_params::bandwidth 1e6 1e6 {*}$caps 0.2e-12]}]
} -result 1.025

test bandwidth-zero {a crossing of zero fails} -body {
    model_params::bandwidth 0 1e6 0.75e-12 3e-12 0.125e-12 1e-12 0.2e-12
} -returnCodes error -match glob -result {loop crossing*}

test rectangle {a rectangle keeps the area and perimeter of six units} -body {
    lassign [model_params::rectangle [expr {6 * 9.075 ** 2}] [expr {6 * 4 * 9.075}]] width length
    list [format %.2f [expr {$width * $length}]] [format %.2f [expr {2 * ($width + $length)}]] [expr {$width > $length}]
} -result {494.13 217.80 1}

test rectangle-square {one unit stays a square} -body {
    lmap side [model_params::rectangle [expr {9.075 ** 2}] [expr {4 * 9.075}]] {format %.3f $side}
} -result {9.075 9.075}

test rectangle-impossible {an area too large for its perimeter fails} -body {
    model_params::rectangle 100.0 20.0
} -returnCodes error -match glob -result {no rectangle*}

# The decks take the netlist's capacitors, so a changed netlist must change them.
test netlist-change {two more units of Cs1 change its rectangle and capacitance, and nothing else} -body {
    set before [model_params::capacitor_geometry [write_case [network 6 24 1 8]]]
    set after [model_params::capacitor_geometry [write_case [network 8 24 1 8]]]
    set lines_before [model_params::deck_parameters $before 1.9e-13]
    set lines_after [model_params::deck_parameters $after 1.9e-13]
    set changed {}
    foreach one $lines_before other $lines_after {
        if {$one ne $other} {
            lappend changed [lindex [split [lindex $one 1] =] 0]
        }
    }
    list $changed [format %.4f [expr {[model_params::capacitance [dict get $after cs1] 1.5e-15]
        / [model_params::capacitance [dict get $before cs1] 1.5e-15]}]]
} -result {w_cs1 1.3333}

test cp-into-decks {the measured summing-node capacitance goes into the decks} -body {
    lindex [model_params::deck_parameters [model_params::capacitor_geometry [write_case [network 6 24 1 8]]] 1.907e-13] end
} -result {.param cp=1.907e-13}

test cp-missing {a summing-node capacitance that is no number fails} -body {
    model_params::deck_parameters [model_params::capacitor_geometry [write_case [network 6 24 1 8]]] nan
} -returnCodes error -match glob -result {summing-node capacitance*}

# Every integrator capacitor and summing-node load in the model's decks
# comes from the parameters, none from a typed size.
test decks-untyped {the model's decks type no capacitor size} -body {
    set typed {}
    foreach deck {ota.sp slew.sp} {
        set channel [open [file join $model_params::root benches model $deck] r]
        foreach line [split [read $channel] "\n"] {
            if {[regexp -nocase {cap_cmim.*\m[wl]=[0-9]} $line] || [regexp -nocase {^\s*(x|c)\S*\s+(ret|sum)\S*\s+0\s+(cparasitic|[0-9])} $line]} {
                lappend typed "$deck: $line"
            }
        }
        close $channel
    }
    set typed
} -result {}

test clock-lengths {phases and gaps that fill the period are read} -body {
    model_params::clock_lengths "t_phase1 = 4.9784E-06\nt_gap2 = 2.1557E-08\nt_phase2 = 4.97846E-06\nt_gap1 = 2.158E-08\n"
} -result {t_phase1 4.9784E-06 t_gap1 2.158E-08 t_phase2 4.97846E-06 t_gap2 2.1557E-08}

test clock-short {a phase missing 30 ns of the period fails} -body {
    model_params::clock_lengths "t_phase1 = 4.9484E-06\nt_gap2 = 2.1557E-08\nt_phase2 = 4.97846E-06\nt_gap1 = 2.158E-08\n"
} -returnCodes error -match glob -result {phases and gaps add up to*}

test clock-negative {a negative gap fails} -body {
    model_params::clock_lengths "t_phase1 = 5.0215E-06\nt_gap2 = -2.1557E-08\nt_phase2 = 4.97846E-06\nt_gap1 = 2.158E-08\n"
} -returnCodes error -match glob -result {t_gap2*not a positive length}

test clock-missing {a log without the clock figures fails} -body {
    model_params::clock_lengths "clock: phase edges out of order\n"
} -returnCodes error -match glob -result {t_phase1 is printed 0 times*}

test noise-parameters {sampled terms carry OSR per sample and flicker is K ln(780)} -body {
    lassign [model_params::noise_parameters {thermal_uvrms 30 leakage_uvrms 40 flicker_uvrms 20} 128] white flicker
    list [format %.4g $white] [format %.4g [expr {$flicker * log(780.0)}]]
} -result {0.0005657 4e-10}

proc bench_log {{skip {}}} {
    set lines {"dc_gain_db = 69.8"}
    foreach {name value} {cs1 7.5e-13 cf1 3e-12 cs2 1.25e-13 cf2 1e-12 cp 1.9e-13 vref 0.6
            ota_gain 3107 ota_ugbw 1.34e6 ota_slew 6.3e5 t_phase1 4.9784e-6 t_phase2 4.9785e-6
            t_gap1 21.6e-9 t_gap2 21.6e-9
            white_vrms 2.2e-4 flicker_v2 3.6e-11 temperature 300.15 comparator_offset -3e-5} {
        if {$name ne $skip} {
            lappend lines "$name = $value"
        }
    }
    lappend lines "sndr_db = 70.9"
    return [join $lines "\n"]
}

test from-log {the parameters are read back from a bench log} -body {
    set params [model_params::from_log [write_case [bench_log]]]
    list [dict size $params] [dict get $params comparator_offset] [dict get $params ota_gain]
} -result {17 -3e-5 3107}

test from-log-missing {a log without the slew rate fails} -body {
    model_params::from_log [write_case [bench_log ota_slew]]
} -returnCodes error -match glob -result {ota_slew is printed 0 times*}

proc run_folder {out corner text} {
    set folder [file join [temporaryDirectory] clone {*}$out spec model $corner]
    file mkdir $folder
    set channel [open [file join $folder command.log] w]
    puts $channel $text
    close $channel
    return $folder
}

test run-name-sim {a designer's run is named by its commit and its signoff sim command} -body {
    model_params::run_name [run_folder {build sim_model_tt} tt "model bench run of commit 218a192\ncs1 = 7.5e-13"]
} -result {commit 218a192, signoff sim signoff/serapha.toml model --corner tt --out build/sim_model_tt}

test run-name-signoff {a whole run is named by signoff run, and local changes are said} -body {
    model_params::run_name [run_folder {build signoff serapha} fast "model bench run of commit ff63f8f with local changes"]
} -result {commit ff63f8f with local changes, signoff run signoff/serapha.toml}

test run-name-no-commit {a log that names no commit fails} -body {
    model_params::run_name [run_folder {build sim_model_slow} slow "model bench run of commit unknown"]
} -returnCodes error -match glob -result {*names no commit}

test run-name-folder {a folder that is no model bench run fails} -body {
    set spec [file dirname [file dirname [run_folder {build sim_loop_tt} tt "model bench run of commit 218a192"]]]
    file rename [file join $spec model] [file join $spec loop]
    model_params::run_name [file join $spec loop tt]
} -returnCodes error -match glob -result {*not a model bench run folder*}

test source-line {the bench names its own commit} -body {
    regexp {^model bench run of commit [0-9a-f]{7}( with local changes)?$} [model_params::source_line]
} -result 1

test from-blocks-missing {a block folder without its comparator run fails} -body {
    set folder [file join [temporaryDirectory] blocks]
    file mkdir $folder
    foreach name {clock ota slew} {
        close [open [file join $folder $name.log] w]
    }
    set failed [catch {model_params::from_blocks $folder /nowhere/cells.spice} message]
    file delete -force $folder
    list $failed $message
} -match glob -result {1 {no comparator run at *}}

file delete -force [file join [temporaryDirectory] clone]
test run-name-variant {a run of the variant's configuration names it} -body {
    model_params::run_name [run_folder {build signoff serapha3} tt "model bench run of commit ff63f8f"] serapha3
} -result {commit ff63f8f, signoff run signoff/serapha3.toml}

cleanupTests
