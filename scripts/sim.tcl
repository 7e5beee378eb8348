#!/usr/bin/env tclsh
# One bench at one corner through signoff, while designing

if {[llength $argv] != 2} {
    puts stderr "usage: sim.tcl BENCH CORNER"
    exit 2
}
lassign $argv bench corner
if {[catch {exec signoff sim signoff/serapha.toml $bench --corner $corner >@stdout 2>@stderr}]} {
    exit 1
}
