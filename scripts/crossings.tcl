#!/usr/bin/env tclsh
# Each block's shortest bench at the crossings of the specification's ranges

set config crossings/serapha_crossings.toml
set jobs [expr {[llength $argv] ? [lindex $argv 0] : 2}]
set out build/crossings

# cases: name bench corner extra arguments
# The two loop runs come first, since they take longest.
set cases {}
foreach level {0.5 0.7} {
    foreach bench {loop settling} {
        lappend cases [list ${bench}_slow_cm$level $bench slow [list --at vin_cm=$level]]
    }
}
foreach corner {slow fast_low_hot slow_passive_bcs fast_passive_wcs} {
    foreach bench {ota settling startup timing comparator noise} {
        lappend cases [list ${bench}_$corner $bench $corner {}]
    }
}

file mkdir $out
set running 0
set failed 0

proc finish {name channel log} {
    global running failed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts $log "signoff sim stopped: [lindex [split $message \n] 0]"
        puts "$name: signoff sim stopped"
        incr failed
    }
    close $log
    incr running -1
}

proc start {case} {
    global config out running
    lassign $case name bench corner extra
    set command [list signoff sim $config $bench --corner $corner --samples 0 {*}$extra --out [file join $out $name]]
    set log [open [file join $out $name.log] w]
    puts $log "\$ [join $command]"
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel $log]
    incr running
}

foreach case $cases {
    while {$running >= $jobs} {
        vwait running
    }
    start $case
}
while {$running > 0} {
    vwait running
}

# summary, as signoff printed it
foreach case $cases {
    set name [lindex $case 0]
    set channel [open [file join $out $name.log] r]
    set lines [split [read $channel] \n]
    close $channel
    puts "== $name"
    foreach line $lines {
        if {[regexp {^(\$ |row |[a-z_]+ [a-z_]+.*: )} $line]} {
            puts $line
        }
    }
}
exit [expr {$failed > 0}]
