#!/usr/bin/env tclsh
# Cuts a loop run into a test record and its model parameters
#   tclsh scripts/loop_case.tcl RUN_FOLDER NAME "RUN LABEL"

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches loop.tcl]

set periods 40

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/loop_case.tcl RUN_FOLDER NAME \"RUN LABEL\""
    exit 2
}
lassign $argv run name label
set cases [file join $root tests cases]
set first "# written by scripts/loop_case.tcl from $label"

# record
set channel [open [file join $run loop_states.txt] r]
set lines [split [string trim [read $channel]] "\n"]
close $channel
loop_filter::read_states [file join $run loop_states.txt]
set channel [open [file join $cases ${name}_record.txt] w]
puts $channel "$first, periods 0 to [expr {$periods - 1}]"
puts $channel [join [lrange $lines 0 $periods] "\n"]
close $channel

# parameters, with the noise terms off as in the loop bench
set params [loop::quiet [lindex [model_params::from_blocks [file join $run blocks] [file join $run cells.spice]] 0]]
set channel [open [file join $cases ${name}_params.txt] w]
puts $channel "$first, the model's parameters from its block runs with the noise terms off"
dict for {parameter value} $params {
    puts $channel [format "%s = %.17g" $parameter $value]
}
close $channel
