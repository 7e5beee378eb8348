#!/usr/bin/env tclsh
# signoff run, whole, on every configuration in signoff/, then the open items

set failed 0
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    puts "== signoff run $config"
    if {[catch {exec signoff run $config >@stdout 2>@stderr} message]} {
        puts stderr "signoff run $config failed: $message"
        set failed 1
    }
}
if {![info exists config]} {
    puts stderr "no configuration in signoff/"
    exit 1
}

puts "== signoff/pending"
if {![file readable signoff/pending]} {
    puts stderr "signoff/pending is missing"
    exit 1
}
set channel [open signoff/pending r]
puts -nonewline [read $channel]
close $channel
exit $failed
