# Parameters of Serapha3's model from short block runs at the corner

source [file join [file dirname [info script]] params.tcl]

namespace eval model_params3 {
    variable capacitors {cs1 {c1tp c1bp} cf1 {f1sp f1op} cs2 {c2tp c2bp} cf2 {f2sp f2op}
        cs3 {c3tp c3bp} cf3 {f3sp f3op}}
}

# Capacitors of sc_network3 from the netlist: the cap_cmim units on each pair
# of nodes, summed as area, perimeter and count.
proc model_params3::capacitor_geometry {netlist} {
    variable capacitors
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp {(?wi)^\.subckt\s+sc_network3\s.*?^\.ends} $text body]} {
        error "no sc_network3 in $netlist"
    }
    set geometry [dict create]
    foreach line [split $body "\n"] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> plus minus rest]} {
            continue
        }
        set nodes [lsort [list [string tolower $plus] [string tolower $minus]]]
        if {![regexp -nocase {\mw=([0-9.eE+-]+)u} $rest -> width]
            || ![regexp -nocase {\ml=([0-9.eE+-]+)u} $rest -> length]} {
            error "unparsed cap_cmim in sc_network3: $line"
        }
        dict for {name pair} $capacitors {
            if {[lsort $pair] eq $nodes} {
                dict update geometry $name entry {
                    if {![info exists entry]} {
                        set entry {0.0 0.0 0}
                    }
                    lassign $entry area perimeter units
                    set entry [list [expr {$area + $width * $length}] \
                        [expr {$perimeter + 2 * ($width + $length)}] [incr units]]
                }
            }
        }
    }
    foreach name [dict keys $capacitors] {
        if {![dict exists $geometry $name]} {
            error "no $name units on [dict get $capacitors $name] in sc_network3"
        }
    }
    return $geometry
}

# .param lines of the variant's decks: each capacitor as one cap_cmim
# rectangle of the netlist's geometry, and cp (F)
proc model_params3::deck_parameters {geometry cp} {
    if {![string is double -strict $cp] || !($cp > 0)} {
        error "summing-node capacitance '$cp' is not a positive number"
    }
    set lines {}
    foreach name {cs1 cf1 cs2 cf2 cs3 cf3} {
        lassign [dict get $geometry $name] area perimeter
        lassign [model_params::rectangle $area $perimeter] width length
        lappend lines [format ".param w_%s=%.6gu l_%s=%.6gu" $name $width $name $length]
    }
    lappend lines [format ".param cp=%.6g" $cp]
    return $lines
}

# Phase and gap lengths (s) from the log of benches/serapha3/model_clock.sp.
# Each must be positive, and together they must fill the 10 us period.
proc model_params3::clock_lengths {log} {
    set lengths [dict create]
    foreach name {t_phase1 t_gap2 t_phase2 t_gap3 t_phase3 t_gap1} {
        set value [model_params::figure $log $name]
        if {!($value > 0)} {
            error "$name of $value s is not a positive length"
        }
        dict set lengths $name $value
    }
    set total [tcl::mathop::+ {*}[dict values $lengths]]
    if {abs($total - 10e-6) > 10e-9} {
        error "phases and gaps add up to [format %.5g $total] s, not the 10 us period"
    }
    return $lengths
}

# OTA unity-gain bandwidth from the loop crossing of each phase (phase 1 on
# Cf3, phase 2 on Cf1, phase 3 on Cf2) through its feedback factor. The
# slowest phase sets it.
proc model_params3::bandwidth {crossings capacitors cp} {
    set slowest {}
    if {[llength $crossings] != 3} {
        error "three loop crossings expected, not '$crossings'"
    }
    foreach crossing $crossings pair {{cs3 cf3} {cs1 cf1} {cs2 cf2}} {
        lassign $pair cs cf
        if {![string is double -strict $crossing] || !($crossing > 0)} {
            error "loop crossing '$crossing' is not a positive frequency"
        }
        set cs [dict get $capacitors $cs]
        set cf [dict get $capacitors $cf]
        set ugbw [expr {$crossing * ($cf + $cs + $cp) / $cf}]
        if {$slowest eq {} || $ugbw < $slowest} {
            set slowest $ugbw
        }
    }
    return $slowest
}

# The model's parameters from the clock, noise, ota, slew and comparator
# runs and the capacitors of the netlist, as a pair of dicts: the
# parameters, and the figures that they come from.
proc model_params3::derive_all {folder} {
    file mkdir $folder
    model_params::simulate $folder clock benches/serapha3/model_clock.sp

    # The noise run measures the summing-node capacitance that the OTA and
    # slew decks take, so it goes first.
    model_params::simulate $folder noise benches/serapha3/model_noise.sp
    set powers [noise_budget::read_powers [file join $folder noise_powers.txt]]
    set geometry [capacitor_geometry $::env(SIGNOFF_NETLIST)]
    set parameters [deck_parameters $geometry [dict get $powers cp]]
    model_params::simulate $folder ota benches/serapha3/model_ota.sp $parameters
    model_params::simulate $folder slew benches/serapha3/model_slew.sp $parameters
    model_params::simulate $folder comparator benches/model/comparator.sp

    return [from_blocks $folder $::env(SIGNOFF_NETLIST)]
}

# The same pair from the logs that those runs left in folder, and the
# netlist that they ran on
proc model_params3::from_blocks {folder netlist} {
    set vref $model_params::vref
    foreach name {clock ota slew comparator} {
        set path [file join $folder $name.log]
        if {![file readable $path]} {
            error "no $name run at $path"
        }
        set channel [open $path r]
        set logs($name) [read $channel]
        close $channel
    }
    set clock [clock_lengths $logs(clock)]

    # noise terms and the summing-node capacitance, at the corner's own temperature
    set powers [noise_budget::read_powers [file join $folder noise_powers.txt]]
    set noise [noise_budget::estimate $powers]
    set cp [dict get $powers cp]
    set geometry [capacitor_geometry $netlist]

    set gain_db [model_params::figure $logs(ota) dc_gain_db]
    set crossings [lmap loop {loop1 loop2 loop3} {model_params::crossing $logs(ota) $loop}]
    set slew [model_params::figure $logs(slew) slew_v_per_s]
    set range [model_params::figure $logs(slew) output_range_v]
    set carea [model_params::figure $logs(slew) cap_carea]
    set offset [model_params::figure $logs(comparator) offset_v]

    set capacitors [dict create]
    foreach name {cs1 cf1 cs2 cf2 cs3 cf3} {
        dict set capacitors $name [model_params::capacitance [dict get $geometry $name] $carea]
    }
    set ugbw [bandwidth $crossings $capacitors $cp]
    lassign [model_params::noise_parameters $noise [dict get $powers osr]] white flicker

    set params [dict merge $capacitors [dict create cp $cp vref $vref \
        ota_gain [expr {10 ** ($gain_db / 20.0)}] ota_ugbw $ugbw ota_slew $slew \
        output_range [expr {$range / $vref}]] $clock [dict create \
        white_vrms $white flicker_v2 $flicker \
        temperature [expr {[dict get $powers temp_c] + 273.15}] \
        comparator_offset $offset]]
    set sources [dict create dc_gain_db $gain_db \
        crossing_phase1_hz [lindex $crossings 0] crossing_phase2_hz [lindex $crossings 1] \
        crossing_phase3_hz [lindex $crossings 2] output_range_v $range \
        thermal_uvrms [dict get $noise thermal_uvrms] leakage_uvrms [dict get $noise leakage_uvrms] \
        flicker_uvrms [dict get $noise flicker_uvrms] ktc_uvrms [dict get $noise ktc_uvrms]]
    foreach name {cs1 cf1 cs2 cf2 cs3 cf3} {
        dict set sources ${name}_units [lindex [dict get $geometry $name] 2]
    }
    return [list $params $sources]
}

# The model's parameters as a model bench's log printed them
proc model_params3::from_log {path} {
    if {![file readable $path]} {
        error "no model bench log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach name {cs1 cf1 cs2 cf2 cs3 cf3 cp vref ota_gain ota_ugbw ota_slew output_range
            t_phase1 t_phase2 t_phase3 t_gap1 t_gap2 t_gap3 white_vrms flicker_v2 temperature
            comparator_offset} {
        dict set params $name [model_params::figure $text $name]
    }
    return $params
}
