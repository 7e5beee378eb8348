#!/usr/bin/env tclsh
# Stock OpenROAD flow of the sinc3 decimator, its violations and its slack

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "flow: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Markers left by the detailed router. Each one opens with its type and
# goes on with indented lines of sources and boxes.
proc flow::route_violations {path} {
    set count 0
    foreach line [split [read_text $path] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![string is space [string index $line 0]]} {
            error "flow: unparsed line in $path: $line"
        }
    }
    return $count
}

# Markers of a KLayout report database, one item each
proc flow::drc_violations {path} {
    set text [read_text $path]
    if {![regexp {<report-database>} $text]} {
        error "flow: $path is not a KLayout report database"
    }
    if {[regexp {<items/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        error "flow: $path has no list of items"
    }
    return [regexp -all {<item>} $items]
}

# Antenna nets found by the last check of the routing log
proc flow::antenna_violations {path} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} [read_text $path]]
    if {[llength $counts] == 0} {
        error "flow: $path holds no antenna check"
    }
    return [lindex $counts end]
}

# Worse of the setup and the hold slack in a report of slack.tcl
proc flow::worst_slack {path} {
    set text [read_text $path]
    set slacks {}
    foreach check {max min} {
        set found [regexp -all -inline -line "^worst slack $check (\\S+)\$" $text]
        if {[llength $found] != 2} {
            error "flow: $path has no single $check slack"
        }
        set value [lindex $found 1]
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "flow: $check slack in $path is not a number: $value"
        }
        lappend slacks $value
    }
    return [tcl::mathfunc::min {*}$slacks]
}

proc flow::run {command log} {
    if {[catch {exec {*}$command >& $log} message]} {
        error "flow: [lindex $command 0] stopped, see $log: $message"
    }
}

proc flow::main {} {
    variable root
    if {![info exists ::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME is not set"
    }
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
    set results [file join $work results ihp-sg13g2 sinc3 base]
    set reports [file join $work reports ihp-sg13g2 sinc3 base]
    set logs [file join $work logs ihp-sg13g2 sinc3 base]
    set start [clock seconds]

    run [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2] \
        [file join $work flow.log]

    # The deck's density rules are left out, because they hold for the
    # whole chip after its fill and not for one block.
    set drc_report [file join $work drc.lyrdb]
    run [list klayout -b -rd in_gds=[file join $results 6_final.gds] \
        -rd report_file=$drc_report -rd densityRules=false \
        -r [file join $platform drc sg13g2_minimal.lydrc]] [file join $work drc.log]

    # one Liberty corner loaded at a time
    set slacks {}
    foreach {corner liberty} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
        set report [file join $work slack_$corner.rpt]
        set ::env(SLACK_LIBERTY) [file join $platform lib $liberty]
        set ::env(SLACK_ODB) [file join $results 6_final.odb]
        set ::env(SLACK_SDC) [file join $root flow sinc3.sdc]
        set ::env(SLACK_SPEF) [file join $results 6_final.spef]
        run [list openroad -no_init -no_splash -exit [file join $root flow slack.tcl]] $report
        dict set slacks $corner [worst_slack $report]
    }

    set violations [expr {
        [route_violations [file join $reports 5_route_drc.rpt]] +
        [antenna_violations [file join $logs 5_2_route.log]] +
        [drc_violations $drc_report]}]
    puts "flow took [expr {[clock seconds] - $start}] s"
    puts "violations = $violations"
    puts "slack_slow_ns = [dict get $slacks slow]"
    puts "slack_fast_ns = [dict get $slacks fast]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr $message
        exit 1
    }
}
