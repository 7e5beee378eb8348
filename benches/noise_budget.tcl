#!/usr/bin/env tclsh
# Input-referred in-band noise of the modulator from the noise bench's integrated powers

source [file join [file dirname [info script]] post.tcl]

namespace eval noise_budget {
    variable boltzmann 1.380649e-23
    variable names {pcf1 px1 pflicker scf1_low f_low scf1_high f_high phase_s band_hz cs1 cf1 cp temp_c osr}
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
    foreach name {pcf1 px1 scf1_low f_low scf1_high f_high phase_s band_hz cs1 cf1 cp osr} {
        if {[dict get $values $name] <= 0} {
            error "$name is not positive in $path"
        }
    }
    if {[dict get $values pflicker] < 0} {
        error "pflicker is negative in $path"
    }
    if {[dict get $values f_low] >= [dict get $values f_high]} {
        error "f_low is not below f_high in $path"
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
# is the in-band integral.
#
# The noise across Cf1 comes from the real phase 2 switches, so it already
# holds the kT/C of phase 2. Only the sampling of Cs1 in phase 1 is added,
# 2kT/Cs1 differential, which is 2kT/(Cs1 OSR) in band.
#
# Below fs/2 the spectrum across Cf1 is S(f) = A/f^2 + B. The 1/f^2 part is
# leakage shot noise integrated on Cf1, A = Si / (2 pi Cf1)^2 for the
# differential current density Si, and B is the white noise of the switches,
# which the thermal term already counts. Two spot densities give A. In the
# loop the current lands on Cf1 for one phase, Tw, a period, which is an input
# of Si (Tw/Cs1)^2 over the band, so leakage = A (2 pi Tw Cf1/Cs1)^2 band.
proc noise_budget::leakage_fit {values} {
    dict with values {}
    set slope [expr {($scf1_low - $scf1_high) / (1.0 / $f_low ** 2 - 1.0 / $f_high ** 2)}]
    if {$slope <= 0} {
        error "no 1/f^2 part below fs/2: $scf1_low at $f_low Hz, $scf1_high at $f_high Hz"
    }
    set floor [expr {$scf1_high - $slope / $f_high ** 2}]
    return [list $slope $floor]
}

proc noise_budget::estimate {values} {
    variable boltzmann
    lassign [leakage_fit $values] slope floor
    dict with values {}
    set cp_over_cs1 [expr {$cp / $cs1}]
    set thermal [expr {(($cf1 / $cs1) ** 2 * $pcf1 + $cp_over_cs1 ** 2 * $px1) / $osr}]
    set leakage [expr {$slope * (2 * acos(-1) * $phase_s * $cf1 / $cs1) ** 2 * $band_hz}]
    set ktc [expr {2.0 * $boltzmann * ($temp_c + 273.15) / ($cs1 * $osr)}]
    set total [expr {$thermal + $leakage + $pflicker + $ktc}]
    return [dict create \
        inband_uvrms [expr {1e6 * sqrt($total)}] \
        thermal_uvrms [expr {1e6 * sqrt($thermal)}] \
        leakage_uvrms [expr {1e6 * sqrt($leakage)}] \
        flicker_uvrms [expr {1e6 * sqrt($pflicker)}] \
        ktc_uvrms [expr {1e6 * sqrt($ktc)}] \
        cp_ff [expr {1e15 * $cp}] \
        cp_over_cs1 $cp_over_cs1 \
        leakage_white_share [expr {max($floor, 0.0) / $scf1_high}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    post::guard noise_budget {
        set path [post::table_path $::argv noise_powers.txt]
        post::print [noise_budget::estimate [noise_budget::read_powers $path]]
    }
}
