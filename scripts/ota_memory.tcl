#!/usr/bin/env tclsh
# OTA gain over the output swing, and the charge that its input takes as the output moves
#   tclsh scripts/ota_memory.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is a finished loop or model bench run (OUT/spec/BENCH/CORNER),
# whose header, netlist and noise run are taken.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]

set swing 0.3

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/ota_memory.tcl RUN_FOLDER OUT_FOLDER"
    exit 2
}
lassign [lmap path $argv {file normalize $path}] run out
set ::env(SIGNOFF_HEADER) [file join $run header.spice]
set ::env(SIGNOFF_NETLIST) [file join $run cells.spice]
set powers [noise_budget::read_powers [file join $run blocks noise_powers.txt]]
set geometry [model_params::capacitor_geometry $::env(SIGNOFF_NETLIST)]
set parameters [model_params::deck_parameters $geometry [dict get $powers cp]]

# ngspice set-up of the run, without its source path into the project
set init [file join [file dirname [file dirname [file dirname $run]]] spice .spiceinit]
if {![file readable $init]} {
    error "no ngspice set-up at $init"
}
set channel [open $init r]
set setup [lsearch -all -inline -not -glob [split [read $channel] "\n"] {setcs sourcepath*}]
close $channel

proc prepare {folder} {
    global setup
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $setup "\n"]
    close $channel
    return $folder
}

# gain with the output held at 0 and at +-swing by the loop break
set channel [open [file join $root benches model ota.sp] r]
set deck [read $channel]
close $channel
foreach phase {1 2} {
    foreach side {p n} sign {+ -} {
        set plain "v=\{vcmi\}$sign\(v(outp$phase)-v(outn$phase))/2"
        set moved "v=\{vcmi\}$sign\(v(outp$phase)-v(outn$phase)-\{output_v\})/2"
        if {[string first $plain $deck] < 0} {
            error "no loop break of phase $phase in benches/model/ota.sp"
        }
        set deck [string map [list $plain $moved] $deck]
    }
}
set moved_deck [file join [prepare $out] ota_swing.sp]
set channel [open $moved_deck w]
puts -nonewline $channel $deck
close $channel
foreach output [list 0 $swing -$swing] {
    set folder [prepare [file join $out swing_$output]]
    set log [model_params::simulate $folder ota $moved_deck [concat $parameters [list ".param output_v=$output"]]]
    puts [format "output %+.2f V: dc_gain_db = %.3f" $output [model_params::figure $log dc_gain_db]]
}

# input charge for an output step of swing
set folder [prepare [file join $out carry]]
set log [model_params::simulate $folder carry benches/model/carry.sp [concat $parameters [list ".param step_v=$swing"]]]
set carry [model_params::figure $log carry_c]
set stepped [model_params::figure $log stepped_v]
puts [format "output step %.4f V: carry_c = %.4g C a side, cp = %.4g F" $stepped $carry [dict get $powers cp]]
