# Tests of the start-up figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches startup.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# 200 us in 0.1 us points. The supply ramps to 1.2 V over the first 10 us
# from ramp_start, the common mode rises as final (1 - exp(-t/tau)), reset is
# released at 150 us unless free is set, and the phases alternate every 5 us.
# After release the summing node reads first_sum at the first phase end, then
# 0.3.
proc startup_table {tau {first_sum 0.3} {second_sum 0.3} {phase2_offset 0.0} {ramp_start 0.0} {final 0.6} {free 0}} {
    set rows [list "time cm sum_cm rst_n p1e p2e vdda"]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.1}]
        set cm [expr {$final * (1 - exp(-$t / $tau))}]
        if {($i / 50) % 2} {
            set cm [expr {$cm + $phase2_offset}]
        }
        set vdda [expr {min(1.2, $ramp_start + 0.12 * $t)}]
        set rst_n [expr {$free ? $vdda : ($i >= 1500 ? 1.2 : 0.0)}]
        set slot [expr {($i / 50) % 2}]
        set local [expr {$i % 50}]
        set p1e [expr {$slot == 0 && $local >= 1 && $local < 49 ? 1.2 : 0.0}]
        set p2e [expr {$slot == 1 && $local >= 1 && $local < 49 ? 1.2 : 0.0}]
        if {$i >= 1500 && $i < 1550} {
            set sum_cm $first_sum
        } elseif {$i >= 1550 && $i < 1600} {
            set sum_cm $second_sum
        } else {
            set sum_cm 0.3
        }
        lappend rows [format "%.6e %.9f %.6f %.3f %.3f %.3f %.4f" [expr {$t * 1e-6}] $cm $sum_cm $rst_n $p1e $p2e $vdda]
    }
    return [join $rows "\n"]
}

proc figures {text} {
    startup::figures [waveform::read_table [write_case $text]]
}

# Phase 1 ends (0.1 us before its early edge falls) at 4.75, 14.75 us and so
# on, phase 2 at 9.75, 19.75 us, and the last 2 us of each phase are judged on
# the 0.1 us grid. For tau = 4 us the common mode is back within 10 mV of
# 0.6 V at 16.4 us, so the last point outside is 14.7 us, at the end of the
# stretch before. For tau = 8 us it is back at 32.8 us, and the last point
# outside is 29.7 us.
test known-tau {the common mode settles by the point after 16.4 us} -body {
    format %.2f [dict get [figures [startup_table 4.0]] cm_settle_us]
} -result 14.70

test doubled-tau {twice the time constant reads about twice the time} -body {
    format %.2f [dict get [figures [startup_table 8.0]] cm_settle_us]
} -result 29.70

test phase-levels {phases that settle 14 mV apart each settle on their own} -body {
    set result [figures [startup_table 4.0 0.3 0.3 0.014]]
    list [format %.2f [dict get $result cm_settle_us]] [format %.1f [dict get $result cm_offset_mv]]
} -result {14.70 14.0}

test late-phase {a phase 2 level that settles later sets the time} -body {
    set rows [split [startup_table 4.0] "\n"]
    set shifted [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row t cm sum_cm rst_n p1e p2e vdda
        # phase 2 reads 20 mV high until 30 us, so its last point outside is at
        # 29.7 us, later than the 14.7 us of phase 1
        if {$t < 30e-6 && $p2e > 0.6} {
            set cm [expr {$cm + 0.02}]
        }
        lappend shifted "$t $cm $sum_cm $rst_n $p1e $p2e $vdda"
    }
    format %.2f [dict get [figures [join $shifted "\n"]] cm_settle_us]
} -result 29.70

test inside-phase {a level that returns inside a phase is timed within that phase} -body {
    set rows [split [startup_table 4.0] "\n"]
    set shifted [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row t cm sum_cm rst_n p1e p2e vdda
        # phase 1 reads 20 mV high until 32.95 us, inside its stretch of 32.75
        # to 34.75 us
        if {$t < 32.95e-6 && $p1e > 0.6} {
            set cm [expr {$cm + 0.02}]
        }
        lappend shifted "$t $cm $sum_cm $rst_n $p1e $p2e $vdda"
    }
    format %.2f [dict get [figures [join $shifted "\n"]] cm_settle_us]
} -result 32.90

test off-target {a common mode that settles 80 mV from the target never settles} -body {
    set result [figures [startup_table 4.0 0.3 0.3 0.0 0.0 0.68]]
    list [format %.2f [dict get $result cm_settle_us]] [format %.1f [dict get $result cm_offset_mv]]
} -result {149.70 80.0}

test offset-phase1 {the larger offset is printed when phase 1 is further out} -body {
    format %.1f [dict get [figures [startup_table 4.0 0.3 0.3 -0.02 0.0 0.64]] cm_offset_mv]
} -result 40.0

test offset-phase2 {the larger offset is printed when phase 2 is further out} -body {
    format %.1f [dict get [figures [startup_table 4.0 0.3 0.3 0.02 0.0 0.62]] cm_offset_mv]
} -result 40.0

test free-running {the run without reset is judged to its end} -body {
    set result [startup::free_figures [waveform::read_table [write_case [startup_table 8.0 0.3 0.3 0.0 0.0 0.6 1]]]]
    list [format %.2f [dict get $result free_cm_settle_us]] [format %.1f [dict get $result free_cm_offset_mv]]
} -result {29.70 0.0}

test free-pattern {a level that moves by 12 mV from period to period is judged by its range} -body {
    # from 100 us phase 2 reads 6 mV high and low in turn, as with a loop
    # running; against its last reading alone every other reading would be
    # 12 mV out
    set rows [split [startup_table 4.0 0.3 0.3 0.0 0.0 0.6 1] "\n"]
    set shifted [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row t cm sum_cm rst_n p1e p2e vdda
        if {$t >= 100e-6 && $p2e > 0.6} {
            set cm [expr {$cm + (int($t / 10e-6) % 2 ? 0.006 : -0.006)}]
        }
        lappend shifted "$t $cm $sum_cm $rst_n $p1e $p2e $vdda"
    }
    set result [startup::free_figures [waveform::read_table [write_case [join $shifted "\n"]]]]
    format %.2f [dict get $result free_cm_settle_us]
} -result 14.70

test free-with-reset {a run without reset in which RST_N falls fails} -body {
    startup::free_figures [waveform::read_table [write_case [startup_table 4.0]]]
} -returnCodes error -match glob -result {RST_N is low*}

test summing-node-high-first {a high summing node in the first phase is the maximum} -body {
    set figures [startup::figures [waveform::read_table [write_case [startup_table 4.0 0.55 0.25]]]]
    list [dict get $figures sum_cm_max_v] [dict get $figures sum_cm_min_v]
} -result {0.55 0.25}

test summing-node-high-second {a high summing node in the second phase is the maximum} -body {
    set figures [startup::figures [waveform::read_table [write_case [startup_table 4.0 0.25 0.55]]]]
    list [dict get $figures sum_cm_max_v] [dict get $figures sum_cm_min_v]
} -result {0.55 0.25}

test missing-vector {a table without the summing node fails} -body {
    startup::figures [waveform::read_table [write_case "time cm rst_n p1e p2e vdda\n0 0 0 0 0 0\n1e-7 0 0 0 0 0"]]
} -returnCodes error -result {no vector sum_cm in the waveform table}

test no-release {a table with no reset release fails} -body {
    startup::figures [waveform::read_table [write_case "time cm sum_cm rst_n p1e p2e vdda\n0 0 0.3 0 0 0 0\n1e-7 0 0.3 0 0 0 1.2"]]
} -returnCodes error -match glob -result {expected one reset release*}

test missed-ramp {a table that starts with the supply already up fails} -body {
    startup::figures [waveform::read_table [write_case [startup_table 4.0 0.3 0.3 0.0 1.2]]]
} -returnCodes error -match glob -result {*starts after the supply ramp*}

test starts-in-band {a common mode that starts near its final level still reads a time} -body {
    # The common mode starts at 0.6 V, dips by 0.1 exp(-t/4 us) after 10 us
    # and is back inside 10 mV just after 10 + 9.2 us, inside the stretch of
    # phase 2 that ends at 19.75 us, so the last point outside is at 19.2 us.
    set rows [list "time cm sum_cm rst_n p1e p2e vdda"]
    foreach line [lrange [split [startup_table 4.0] \n] 1 end] {
        lassign $line t cm sum_cm rst_n p1e p2e vdda
        set us [expr {$t * 1e6}]
        set cm [expr {$us < 10 ? 0.6 : 0.6 - 0.1 * exp(-($us - 10) / 4.0)}]
        lappend rows [join [list $t $cm $sum_cm $rst_n $p1e $p2e $vdda] " "]
    }
    format %.2f [dict get [startup::figures [waveform::read_table [write_case [join $rows \n]]]] cm_settle_us]
} -result 19.20


# Three phases in turn, each 5 us as above, for Serapha3's table
proc startup_table3 {tau} {
    set rows [list "time cm sum_cm rst_n p1e p2e p3e vdda"]
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 0.1}]
        set cm [expr {0.6 * (1 - exp(-$t / $tau))}]
        set vdda [expr {min(1.2, 0.12 * $t)}]
        set rst_n [expr {$i >= 1500 ? 1.2 : 0.0}]
        set slot [expr {($i / 50) % 3}]
        set local [expr {$i % 50}]
        set early {}
        foreach phase {0 1 2} {
            lappend early [expr {$slot == $phase && $local >= 1 && $local < 49 ? 1.2 : 0.0}]
        }
        lappend rows [format "%.6e %.9f %.6f %.3f %.3f %.3f %.3f %.4f" [expr {$t * 1e-6}] $cm 0.3 $rst_n {*}$early $vdda]
    }
    return [join $rows "\n"]
}

# With tau = 7 us the common mode comes within 10 mV of its final range
# (whose lowest reading is 0.5994 V at 44.75 us) at 27.9 us. The 2 us
# stretches end 0.1 us before each early edge falls, at 29.75 us and so on,
# so 27.9 us is judged. 0.5 us stretches judge only 29.25 to 29.75 us there,
# and the last point outside is 24.7 us, in phase 2's stretch.
test three-phases {every early phase column is judged} -body {
    format %.2f [dict get [figures [startup_table3 7.0]] cm_settle_us]
} -result 27.90

test short-stretch {a shorter settled stretch judges fewer points} -body {
    set saved $startup::settled_part
    set startup::settled_part 0.5e-6
    set result [dict get [figures [startup_table3 7.0]] cm_settle_us]
    set startup::settled_part $saved
    format %.2f $result
} -result 24.70

test one-phase-column {a table with one early phase column fails} -body {
    set text [string map {" p2e p3e " " q2 q3 "} [startup_table3 4.0]]
    figures $text
} -returnCodes error -match glob -result {*1 early phase columns*}

test settled-option {a settled stretch that is no time fails} -body {
    exec tclsh [file join [file dirname [info script]] .. benches startup.tcl] -settled zero a b
} -returnCodes error -match glob -result {*not a time*}

cleanupTests
