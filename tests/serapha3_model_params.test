# Tests of Serapha3's model parameters: capacitors, clock lengths and bandwidth
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model params3.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# sc_network3 with the given units of 9.075 um on each capacitor's nodes
proc network {counts {extra {}}} {
    lassign $counts cs1 cf1 cs2 cf2 cs3 cf3
    set lines [list ".subckt sc_network A B" "xc0 c3tp c3bp cap_cmim w=9.075u l=9.075u" ".ends sc_network"]
    lappend lines ".subckt sc_network3 INP INN VSS"
    foreach {count plus minus} [list $cs1 c1tp c1bp $cf1 f1op f1sp $cs2 c2tp c2bp $cf2 f2sp f2op \
            $cs3 c3bp c3tp $cf3 f3sp f3op] {
        for {set i 0} {$i < $count} {incr i} {
            lappend lines "xc${plus}$i $plus $minus cap_cmim w=9.075u l=9.075u ; unit"
        }
    }
    lappend lines {*}$extra
    lappend lines "xother a b cap_cmim w=20u l=20u" ".ends sc_network3"
    return [join $lines "\n"]
}

proc units {geometry} {
    lmap name {cs1 cf1 cs2 cf2 cs3 cf3} {lindex [dict get $geometry $name] 2}
}

test units {units are counted on each capacitor's nodes, in either order} -body {
    units [model_params3::capacitor_geometry [write_case [network {6 24 1 8 1 2}]]]
} -result {6 24 1 8 1 2}

test units-cf3 {a Cf3 of one unit changes Cf3 alone} -body {
    units [model_params3::capacitor_geometry [write_case [network {6 24 1 8 1 1}]]]
} -result {6 24 1 8 1 1}

test deck-rectangle {two units of Cf3 become one rectangle of 164.7 um2 and 72.6 um} -body {
    set geometry [model_params3::capacitor_geometry [write_case [network {6 24 1 8 1 2}]]]
    set lines [model_params3::deck_parameters $geometry 1.9e-13]
    list [llength $lines] [lindex $lines 5] [lindex $lines 6]
} -result {7 {.param w_cf3=30.984u l_cf3=5.31601u} {.param cp=1.9e-13}}

test missing-capacitor {a network without Cs3 fails} -body {
    model_params3::capacitor_geometry [write_case [network {6 24 1 8 0 2}]]
} -returnCodes error -match glob -result {no cs3 units*}

test missing-network {a netlist with only Serapha's network fails} -body {
    model_params3::capacitor_geometry [write_case ".subckt sc_network A B\n.ends sc_network"]
} -returnCodes error -match glob -result {no sc_network3*}

test garbled-unit {a unit without its width fails} -body {
    model_params3::capacitor_geometry [write_case [network {6 24 1 8 1 2} {"xbad c3tp c3bp cap_cmim l=9u"}]]
} -returnCodes error -match glob -result {unparsed cap_cmim*}

test bad-cp {a summing-node capacitance that is no positive number fails} -body {
    model_params3::deck_parameters [model_params3::capacitor_geometry [write_case [network {6 24 1 8 1 2}]]] -1e-13
} -returnCodes error -match glob -result {*not a positive number}

set clock_log "t_phase1 = 3.31e-06\nt_gap2 = 2.2e-08\nt_phase2 = 3.31e-06\nt_gap3 = 2.3e-08\nt_phase3 = 3.31e-06\nt_gap1 = 2.5e-08\n"

test clock {six lengths that fill the period are read} -body {
    dict get [model_params3::clock_lengths $clock_log] t_gap3
} -result 2.3e-08

test clock-short {lengths that leave part of the period out fail} -body {
    model_params3::clock_lengths [string map {"t_phase3 = 3.31e-06" "t_phase3 = 3.21e-06"} $clock_log]
} -returnCodes error -match glob -result {*not the 10 us period}

test clock-missing {a log without the third phase fails} -body {
    model_params3::clock_lengths [string map {"t_phase3 = 3.31e-06" "clock: phase edges out of order"} $clock_log]
} -returnCodes error -match glob -result {t_phase3 is printed 0 times*}

test clock-negative {a negative gap fails} -body {
    model_params3::clock_lengths [string map {"t_gap1 = 2.5e-08" "t_gap1 = -2.5e-08"} $clock_log]
} -returnCodes error -match glob -result {*not a positive length}

# Capacitors of beta 0.5 in phase 1 (Cf3 on Cs3), 0.8 in phase 2 and 0.25 in phase 3
set caps {cs1 0.25 cf1 1.0 cs2 3.0 cf2 1.0 cs3 1.0 cf3 1.0}

test bandwidth {each crossing over its own feedback factor, the slowest taken} -body {
    list [model_params3::bandwidth {1e6 2e6 1e6} $caps 0.0] \
        [model_params3::bandwidth {1e6 1e6 2e6} $caps 0.0] \
        [model_params3::bandwidth {2e6 2e6 1e6} $caps 0.0]
} -result {2000000.0 1250000.0 2500000.0}

test bandwidth-cp {the summing-node capacitance lowers each feedback factor} -body {
    model_params3::bandwidth {1e6 1e6 1e6} $caps 1.0
} -result 2250000.0

test bandwidth-missing {a missing crossing fails} -body {
    model_params3::bandwidth {1e6 {} 1e6} $caps 0.0
} -returnCodes error -match glob -result {*not a positive frequency}

test decks-type-no-size {the variant's decks take every capacitor from the netlist} -body {
    set typed {}
    foreach deck {model_ota.sp model_slew.sp} {
        set channel [open [file join $model_params::root benches serapha3 $deck] r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+cap_cmim\s+w=[0-9]} $line]} {
                lappend typed $line
            }
        }
    }
    set typed
} -result {}

cleanupTests
