# Tests of the noise estimate
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches noise_budget.tcl]
source [file join [file dirname [info script]] helpers.tcl]

# A table for Cs1 = 0.5 pF, Cf1 = 2 pF and an
# ideal summing node of Cp. Given the summing-node power P2, the power across
# Cf1 follows from the charge balance Cf1 (vout - vx) = (Cs1 + Cp) vx.
# A differential leakage current of density Si gives Si / (2 pi f Cf1)^2 across
# Cf1, on top of a white floor.
proc table {px2 px1 pflicker {cp 0.3e-12} {temp 70} {osr 128} {si 1e-40} {floor 0}} {
    set pcf1 [expr {$px2 * ((0.5e-12 + $cp) / 2e-12) ** 2}]
    set low [expr {$si / (2 * acos(-1) * 250 * 2e-12) ** 2 + $floor}]
    set high [expr {$si / (2 * acos(-1) * 1e3 * 2e-12) ** 2 + $floor}]
    return [join [list "pcf1 $pcf1" "px1 $px1" "pflicker $pflicker" "cp $cp" \
        "scf1_low $low" "f_low 250" "scf1_high $high" "f_high 1000" \
        "phase_s 5e-6" "band_hz 389.5" \
        "cs1 0.5e-12" "cf1 2e-12" "temp_c $temp" "osr $osr"] "\n"]
}

proc estimate {text} {
    noise_budget::estimate [noise_budget::read_powers [write_case $text]]
}

test hand-case {a hand-computed case} -body {
    set result [estimate [table 1e-9 2e-9 4e-10]]
    list [format %.3f [dict get $result cp_over_cs1]] \
        [format %.3f [dict get $result thermal_uvrms]] \
        [format %.2f [dict get $result ktc_uvrms]] \
        [format %.2f [dict get $result flicker_uvrms]] \
        [format %.2f [dict get $result inband_uvrms]]
} -result {0.600 5.062 12.17 20.00 23.95}

test feedback-counted-once {33 uV of thermal, 12.2 uV of kT/C and 20 uV of flicker miss 40 uV} -body {
    # P2 sized so that (1 + Cp/Cs1)^2 P2 / OSR is (33 uV)^2, with no beta factor
    set px2 [expr {(33e-6) ** 2 * 128 / 1.6 ** 2}]
    set result [estimate [table $px2 1e-20 4e-10]]
    list [format %.1f [dict get $result thermal_uvrms]] [format %.1f [dict get $result inband_uvrms]]
} -result {33.0 40.5}

test phase1-carry-over {the phase 1 term enters with (Cp/Cs1)^2} -body {
    set result [estimate [table 1e-20 1e-9 0]]
    format %.4f [expr {[dict get $result thermal_uvrms] ** 2}]
} -result [format %.4f [expr {0.36 * 1e-9 / 128 * 1e12}]]

test larger-cp {a larger summing-node capacitance raises the estimate} -body {
    set small [estimate [table 1e-9 1e-9 0 0.1e-12]]
    set large [estimate [table 1e-9 1e-9 0 0.5e-12]]
    format %.4f [expr {([dict get $large thermal_uvrms] / [dict get $small thermal_uvrms]) ** 2}]
} -result [format %.4f [expr {(4.0 + 1.0) / (1.44 + 0.04)}]]

test leakage-shot-noise {a leakage current density lands on Cf1 for one phase a period} -body {
    # 1e-27 A^2/Hz over (5 us / 0.5 pF)^2 and 389.5 Hz is 3.895e-11 V^2
    set result [estimate [table 1e-20 1e-20 0 0.3e-12 70 128 1e-27]]
    format %.3f [dict get $result leakage_uvrms]
} -result [format %.3f [expr {1e6 * sqrt(1e-27 * (5e-6 / 0.5e-12) ** 2 * 389.5)}]]

test leakage-in-total {the leakage term adds to the total in power} -body {
    set without [estimate [table 1e-9 2e-9 4e-10]]
    set with [estimate [table 1e-9 2e-9 4e-10 0.3e-12 70 128 1e-27]]
    format %.4f [expr {[dict get $with inband_uvrms] ** 2 - [dict get $without inband_uvrms] ** 2}]
} -result [format %.4f [expr {1e12 * 1e-27 * (5e-6 / 0.5e-12) ** 2 * 389.5}]]

test leakage-white-floor {a white floor across Cf1 is not read as leakage} -body {
    # the floor is four times the 1/f^2 part at 1 kHz
    set si 1e-27
    set density [expr {$si / (2 * acos(-1) * 1e3 * 2e-12) ** 2}]
    set clean [estimate [table 1e-20 1e-20 0 0.3e-12 70 128 $si]]
    set floored [estimate [table 1e-20 1e-20 0 0.3e-12 70 128 $si [expr {4 * $density}]]]
    list [format %.4f [dict get $clean leakage_uvrms]] [format %.4f [dict get $floored leakage_uvrms]] \
        [format %.3f [dict get $floored leakage_white_share]]
} -result [list [format %.4f [expr {1e6 * sqrt(1e-27 * (5e-6 / 0.5e-12) ** 2 * 389.5)}]] \
    [format %.4f [expr {1e6 * sqrt(1e-27 * (5e-6 / 0.5e-12) ** 2 * 389.5)}]] 0.800]

test ktc-phase-one {kT/C counts the phase 1 sampling of Cs1 alone, 2kT/(Cs1 OSR)} -body {
    set result [estimate [table 1e-20 1e-20 0 0.3e-12 70]]
    format %.4e [expr {([dict get $result ktc_uvrms] * 1e-6) ** 2}]
} -result [format %.4e [expr {2 * 1.380649e-23 * 343.15 / (0.5e-12 * 128)}]]

test leakage-flat {a spectrum with no 1/f^2 part below fs/2 fails} -body {
    estimate [table 1e-9 2e-9 0 0.3e-12 70 128 0 1e-15]
} -returnCodes error -match glob -result {no 1/f^2 part*}

test leakage-rising {spot densities that rise with frequency fail} -body {
    set text [table 1e-9 2e-9 0 0.3e-12 70 128 1e-27]
    regexp {scf1_low (\S+)} $text -> low
    regexp {scf1_high (\S+)} $text -> high
    set text [string map [list "scf1_low $low" "scf1_low $high" "scf1_high $high" "scf1_high $low"] $text]
    estimate $text
} -returnCodes error -match glob -result {no 1/f^2 part*}

test frequencies-swapped {spot frequencies in the wrong order fail} -body {
    set text [string map {"f_low 250" "f_low 1000" "f_high 1000" "f_high 250"} [table 1e-9 2e-9 0]]
    noise_budget::read_powers [write_case $text]
} -returnCodes error -match glob -result {f_low is not below f_high*}

test oversampling {doubling OSR halves the sampled powers} -body {
    set a [estimate [table 1e-9 2e-9 0 0.3e-12 70 128]]
    set b [estimate [table 1e-9 2e-9 0 0.3e-12 70 256]]
    format %.4f [expr {([dict get $a inband_uvrms] / [dict get $b inband_uvrms]) ** 2}]
} -result 2.0000

test temperature {kT/C follows absolute temperature} -body {
    set cold [estimate [table 1e-20 1e-20 0 0.3e-12 0]]
    set hot [estimate [table 1e-20 1e-20 0 0.3e-12 70]]
    format %.4f [expr {([dict get $hot ktc_uvrms] / [dict get $cold ktc_uvrms]) ** 2}]
} -result [format %.4f [expr {343.15 / 273.15}]]

test missing-table {a missing table fails} -body {
    noise_budget::read_powers [file join [temporaryDirectory] no_such_table.txt]
} -returnCodes error -match glob -result {no power table*}

test missing-figure {a table without px1 fails} -body {
    set lines [lsearch -all -inline -not [split [table 1e-9 2e-9 0] "\n"] "px1 *"]
    noise_budget::read_powers [write_case [join $lines "\n"]]
} -returnCodes error -match glob -result {px1 missing*}

test zero-power {a power of zero, as from a failed run, fails} -body {
    noise_budget::read_powers [write_case [table 1e-9 0 4e-10]]
} -returnCodes error -match glob -result {px1 is not positive*}

test cp-printed {Cp is printed in fF as measured} -body {
    set result [estimate [table 1e-9 2e-9 0 0.16e-12]]
    list [format %.1f [dict get $result cp_ff]] [format %.3f [dict get $result cp_over_cs1]]
} -result {160.0 0.320}

test garbled-line {a garbled line fails} -body {
    noise_budget::read_powers [write_case "pcf1 1e-9 extra\npx1 2e-9"]
} -returnCodes error -match glob -result {unparsed line*}

test empty-cp {an empty Cp, as from a failed capacitance run, fails} -body {
    set lines [lsearch -all -inline -not [split [table 1e-9 2e-9 0] "\n"] "cp *"]
    noise_budget::read_powers [write_case [join [concat $lines [list "cp "]] "\n"]]
} -returnCodes error -match glob -result {unparsed line*}

cleanupTests
