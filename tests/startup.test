# Tests of the start-up figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches startup.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# 100 us in 0.1 us points. The supply ramps to 1.2 V over the first 10 us
# from ramp_start, the common mode rises as 0.6 (1 - exp(-t/tau)), reset is
# released at 50 us, and the phases alternate every 5 us. After release the
# summing node reads first_sum at the first phase end, then 0.3.
proc startup_table {tau {first_sum 0.3} {second_sum 0.3} {phase2_offset 0.0} {ramp_start 0.0}} {
    set rows [list "time cm sum_cm rst_n p1e p2e vdda"]
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 0.1}]
        set cm [expr {0.6 * (1 - exp(-$t / $tau))}]
        if {($i / 50) % 2} {
            set cm [expr {$cm + $phase2_offset}]
        }
        set rst_n [expr {$i >= 500 ? 1.2 : 0.0}]
        set slot [expr {($i / 50) % 2}]
        set local [expr {$i % 50}]
        set p1e [expr {$slot == 0 && $local >= 1 && $local < 49 ? 1.2 : 0.0}]
        set p2e [expr {$slot == 1 && $local >= 1 && $local < 49 ? 1.2 : 0.0}]
        if {$i >= 500 && $i < 550} {
            set sum_cm $first_sum
        } elseif {$i >= 550 && $i < 600} {
            set sum_cm $second_sum
        } else {
            set sum_cm 0.3
        }
        set vdda [expr {min(1.2, $ramp_start + 0.12 * $t)}]
        lappend rows [format "%.6e %.9f %.6f %.3f %.3f %.3f %.4f" [expr {$t * 1e-6}] $cm $sum_cm $rst_n $p1e $p2e $vdda]
    }
    return [join $rows "\n"]
}

# The common mode is read 0.1 us before each early edge falls, every 5 us
# from 4.75 us. It leaves the 10 mV band around its last reading before
# release (49.75 us) at 16.4 us for tau = 4 us and at 31.9 us for tau = 8 us,
# so the last readings outside are at 14.75 and 29.75 us.
test known-tau {the common mode settles by the reading after 16.4 us} -body {
    set figures [startup::figures [waveform::read_table [write_case [startup_table 4.0]]]]
    format %.2f [dict get $figures cm_settle_us]
} -result 14.75

test doubled-tau {twice the time constant reads about twice the time} -body {
    set figures [startup::figures [waveform::read_table [write_case [startup_table 8.0]]]]
    format %.2f [dict get $figures cm_settle_us]
} -result 29.75

test phase-levels {phases that settle 14 mV apart each settle on their own} -body {
    set figures [startup::figures [waveform::read_table [write_case [startup_table 4.0 0.3 0.3 0.014]]]]
    format %.2f [dict get $figures cm_settle_us]
} -result 14.75

test late-phase {a phase 2 level that settles later sets the time} -body {
    set rows [split [startup_table 4.0] "\n"]
    set shifted [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        lassign $row t cm sum_cm rst_n p1e p2e vdda
        # phase 2 reads 20 mV high until 30 us, so its last reading outside is at
        # 29.75 us, later than the 14.75 us of phase 1
        if {$t < 30e-6 && $p2e > 0.6} {
            set cm [expr {$cm + 0.02}]
        }
        lappend shifted "$t $cm $sum_cm $rst_n $p1e $p2e $vdda"
    }
    set figures [startup::figures [waveform::read_table [write_case [join $shifted "\n"]]]]
    format %.2f [dict get $figures cm_settle_us]
} -result 29.75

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
    # and is back inside 10 mV at 10 + 9.2 us, so the last reading outside is
    # at 14.75 us.
    set rows [list "time cm sum_cm rst_n p1e p2e vdda"]
    foreach line [lrange [split [startup_table 4.0] \n] 1 end] {
        lassign $line t cm sum_cm rst_n p1e p2e vdda
        set us [expr {$t * 1e6}]
        set cm [expr {$us < 10 ? 0.6 : 0.6 - 0.1 * exp(-($us - 10) / 4.0)}]
        lappend rows [join [list $t $cm $sum_cm $rst_n $p1e $p2e $vdda] " "]
    }
    format %.2f [dict get [startup::figures [waveform::read_table [write_case [join $rows \n]]]] cm_settle_us]
} -result 14.75

cleanupTests
