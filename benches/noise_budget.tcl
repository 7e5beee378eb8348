#!/usr/bin/env tclsh
# Input-referred in-band noise of the modulator from the noise bench's integrated powers

source [file join [file dirname [info script]] post.tcl]

namespace eval noise_budget {
    variable boltzmann 1.380649e-23
    variable names {pcf1 px1 pflicker scf1_1k phase_s band_hz cs1 cf1 cp temp_c osr}
}

# Reads name value lines that benches/noise.sp writes.
proc noise_budget::read_powers {path} {
    variable names
    if {![file readable $path]} {
        error "no power table at $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "unparsed line in $path: $line"
        }
        dict set values {*}$line
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$name missing from $path"
        }
    }
    foreach name {pcf1 px1 scf1_1k phase_s band_hz cs1 cf1 cp osr} {
        if {[dict get $values $name] <= 0} {
            error "$name is not positive in $path"
        }
    }
    if {[dict get $values pflicker] < 0} {
        error "pflicker is negative in $path"
    }
    return $values
}

# White noise is sampled: [(1 + Cp/Cs1)^2 P2 + (Cp/Cs1)^2 P1] / OSR, with P2
# and P1 the closed-loop summing-node powers of phase 2 and phase 1 from fs/2
# up. The first term is the charge left on Cf1 as phase 2 ends, Cf1 (vout -
# vx), which the bench integrates directly as the noise across Cf1, so that
# (1 + Cp/Cs1)^2 P2 = (Cf1/Cs1)^2 Pcf1. The second term is the charge that the
# shared summing node carries over from phase 1, with Cp measured on the
# summing node itself with every switch open. Neither term is scaled by a
# feedback factor, because the closed-loop integrals already hold it. Flicker
# is the in-band integral, and kT/C is 4kT/(Cs1 OSR).
#
# Below fs/2 the spectrum across Cf1 is leakage shot noise integrated on Cf1,
# S(f) = Si / (2 pi f Cf1)^2 for the differential current density Si. In the
# loop that current lands on Cf1 for one phase, Tw, a period, which is an
# input of Si (Tw/Cs1)^2 over the band, so
# leakage = S(1 kHz) (2 pi 1 kHz Tw Cf1/Cs1)^2 band.
proc noise_budget::estimate {values} {
    variable boltzmann
    dict with values {}
    set cp_over_cs1 [expr {$cp / $cs1}]
    set thermal [expr {(($cf1 / $cs1) ** 2 * $pcf1 + $cp_over_cs1 ** 2 * $px1) / $osr}]
    set leakage [expr {$scf1_1k * (2 * acos(-1) * 1e3 * $phase_s * $cf1 / $cs1) ** 2 * $band_hz}]
    set ktc [expr {4.0 * $boltzmann * ($temp_c + 273.15) / ($cs1 * $osr)}]
    set total [expr {$thermal + $leakage + $pflicker + $ktc}]
    return [dict create \
        inband_uvrms [expr {1e6 * sqrt($total)}] \
        thermal_uvrms [expr {1e6 * sqrt($thermal)}] \
        leakage_uvrms [expr {1e6 * sqrt($leakage)}] \
        flicker_uvrms [expr {1e6 * sqrt($pflicker)}] \
        ktc_uvrms [expr {1e6 * sqrt($ktc)}] \
        cp_ff [expr {1e15 * $cp}] \
        cp_over_cs1 $cp_over_cs1]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard noise_budget {
        set path [post::table_path $::argv noise_powers.txt]
        post::print [noise_budget::estimate [noise_budget::read_powers $path]]
    }
}
