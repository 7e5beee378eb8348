#!/usr/bin/env tclsh
# Runs every test file of the measurements and prints one closing line
package require tcltest

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $directory *.test]] {
    if {[catch {exec tclsh $path 2>@1} output]} {
        puts $output
        puts "[file tail $path]: stopped with an error"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no summary line"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $path]: $skip skipped, which counts as failed"
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
