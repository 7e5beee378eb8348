#!/usr/bin/env tclsh
# signoff run, whole, on every configuration in signoff/ side by side, then the open items

# Each configuration's run goes to its own log, printed whole once it ends.
# The runs share the machine, so the longest one sets the wall time.
proc finish {config channel} {
    global logs running failed
    append logs($config) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts stderr "signoff run $config failed: $message"
        set failed 1
    }
    puts "== signoff run $config"
    puts -nonewline $logs($config)
    flush stdout
    incr running -1
}

set failed 0
set running 0
set configs {}
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $config]} {
        lappend configs $config
    }
}
if {![llength $configs]} {
    puts stderr "no configuration in signoff/"
    exit 1
}
foreach config $configs {
    set logs($config) ""
    set channel [open "|signoff run $config 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $config $channel]
    incr running
}
while {$running > 0} {
    vwait running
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
