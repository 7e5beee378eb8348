# Parameters of the modulator model from short block runs at the corner

source [file join [file dirname [info script]] .. benches noise_budget.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable boltzmann 1.380649e-23
    variable options "reltol=1e-4 abstol=1e-11 vntol=1e-5"
    variable vref 0.6
}

# Writes folder/NAME.sp from a bench deck of the project, behind the corner's
# header and netlist and any .param lines given, runs it in ngspice and
# returns its log.
proc model_params::simulate {folder name deck {parameters {}}} {
    variable root
    variable options
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || ![file readable $::env($variable)]} {
            error "$variable does not name a readable file"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set channel [open [file join $root $deck] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set text [join [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".options $options" \
        {*}$parameters \
        {*}[lrange $lines 1 end]] "\n"]
    set text [string map [list {$ROOT} $root] $text]
    file mkdir $folder
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set channel [open [file join $folder $name.log] r]
    set log [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    foreach line [split $log "\n"] {
        if {[regexp -nocase {^\s*error|fatal|simulation\(s\) aborted|timestep too small} $line]} {
            error "ngspice reports on $name: [string trim $line]"
        }
    }
    return $log
}

# The value printed as "name = number" in a log, exactly once.
proc model_params::figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $log]
    if {[llength $values] != 2} {
        error "$name is printed [expr {[llength $values] / 2}] times, once expected"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value]} {
        error "$name is not a number: '$value'"
    }
    return $value
}

# Unity crossing of a phase's loop gain from the log of benches/model/ota.sp,
# in Hz: the one crossing found, or for a loop already under unity at 10 kHz
# the crossing of its dominant-pole line.
proc model_params::crossing {log loop} {
    set found [regexp -all -inline -line \
        "^$loop: (?:unity|under unity from 10 kHz, extrapolated) crossing at (\\S+) MHz\\s*\$" $log]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "no single unity crossing of $loop in the log"
    }
    return [expr {[lindex $found 1] * 1e6}]
}

# Capacitors of the sampling network from the netlist: the cap_cmim units on
# each pair of nodes in sc_network, summed as area and perimeter.
proc model_params::capacitor_geometry {netlist} {
    if {![file readable $netlist]} {
        error "no netlist at $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp {(?wi)^\.subckt\s+sc_network\s.*?^\.ends} $text body]} {
        error "no sc_network in $netlist"
    }
    set wanted {cs1 {c1tp c1bp} cf1 {f1sp f1op} cs2 {c2tp c2bp} cf2 {f2sp f2op}}
    set geometry [dict create]
    foreach line [split $body "\n"] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> plus minus rest]} {
            continue
        }
        set plus [string tolower $plus]
        set minus [string tolower $minus]
        if {![regexp -nocase {\mw=([0-9.eE+-]+)u} $rest -> width]
            || ![regexp -nocase {\ml=([0-9.eE+-]+)u} $rest -> length]} {
            error "unparsed cap_cmim in sc_network: $line"
        }
        dict for {name nodes} $wanted {
            if {[lsort $nodes] eq [lsort [list $plus $minus]]} {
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
    foreach name [dict keys $wanted] {
        if {![dict exists $geometry $name]} {
            error "no $name units on [dict get $wanted $name] in sc_network"
        }
    }
    return $geometry
}

# Capacitance of a geometry (um2, um) at the corner's area density (F/um2),
# with the kit's 40 aF/um of perimeter.
proc model_params::capacitance {entry carea} {
    lassign $entry area perimeter
    return [expr {$carea * $area + 40e-18 * $perimeter}]
}

# Phase and gap lengths (s) from the log of benches/model/clock.sp. Each
# must be positive, and together they must fill the 10 us period.
proc model_params::clock_lengths {log} {
    set lengths [dict create]
    foreach name {t_phase1 t_gap1 t_phase2 t_gap2} {
        set value [figure $log $name]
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

# A rectangle of the given area (um2) and perimeter (um), as w and l in um.
# A cap_cmim of that shape has the capacitance of the units that it stands
# for at every corner's area and perimeter densities.
proc model_params::rectangle {area perimeter} {
    set half [expr {$perimeter / 4.0}]
    set spread [expr {$half * $half - $area}]
    if {!($area > 0) || $spread < -1e-9 * $area} {
        error "no rectangle has an area of $area um2 and a perimeter of $perimeter um"
    }
    set spread [expr {sqrt(max(0.0, $spread))}]
    return [list [expr {$half + $spread}] [expr {$half - $spread}]]
}

# .param lines of the model's decks: each integrator capacitor as one
# cap_cmim rectangle of the netlist's geometry, and the summing-node
# capacitance cp (F)
proc model_params::deck_parameters {geometry cp} {
    if {![string is double -strict $cp] || !($cp > 0)} {
        error "summing-node capacitance '$cp' is not a positive number"
    }
    set lines {}
    foreach name {cs1 cf1 cs2 cf2} {
        lassign [dict get $geometry $name] area perimeter
        lassign [rectangle $area $perimeter] width length
        lappend lines [format ".param w_%s=%.6gu l_%s=%.6gu" $name $width $name $length]
    }
    lappend lines [format ".param cp=%.6g" $cp]
    return $lines
}

# OTA unity-gain bandwidth from the loop crossing of each phase, through the
# phase's feedback factor with the summing-node capacitance cp of the deck.
# The slower phase sets it.
proc model_params::bandwidth {crossing1 crossing2 cs1 cf1 cs2 cf2 cp} {
    foreach value [list $crossing1 $crossing2] {
        if {!($value > 0)} {
            error "loop crossing '$value' is not a positive frequency"
        }
    }
    set beta1 [expr {$cf2 / ($cf2 + $cs2 + $cp)}]
    set beta2 [expr {$cf1 / ($cf1 + $cs1 + $cp)}]
    return [expr {min($crossing1 / $beta1, $crossing2 / $beta2)}]
}

# Input-referred noise of one sample from the noise estimate's terms (uVrms).
# The sampled thermal and leakage terms are in-band figures of a white
# sequence, so one sample carries OSR times their power. Flicker is
# S(f) = K / f, whose in-band integral is K ln(390 / 0.5). Returns the white
# rms (V) and K (V2).
proc model_params::noise_parameters {noise osr} {
    set thermal [dict get $noise thermal_uvrms]
    set leakage [dict get $noise leakage_uvrms]
    set flicker [dict get $noise flicker_uvrms]
    return [list [expr {1e-6 * sqrt(($thermal ** 2 + $leakage ** 2) * $osr)}] \
        [expr {(1e-6 * $flicker) ** 2 / log(390.0 / 0.5)}]]
}

# The model's parameters from the clock, noise, ota, slew and comparator runs
# and the capacitors of the netlist. Returns the model's parameters in a
# dict, and the figures that they come from in a second one, as a pair.
proc model_params::derive_all {folder} {
    file mkdir $folder
    simulate $folder clock benches/model/clock.sp

    # The noise run measures the summing-node capacitance that the OTA and
    # slew decks take, so it goes first.
    simulate $folder noise benches/noise.sp
    set powers [noise_budget::read_powers [file join $folder noise_powers.txt]]
    set geometry [capacitor_geometry $::env(SIGNOFF_NETLIST)]
    set parameters [deck_parameters $geometry [dict get $powers cp]]
    simulate $folder ota benches/model/ota.sp $parameters
    simulate $folder slew benches/model/slew.sp $parameters
    simulate $folder comparator benches/model/comparator.sp

    return [from_blocks $folder $::env(SIGNOFF_NETLIST)]
}

# The same pair from the logs that those runs left in folder, and the netlist
# that they ran on
proc model_params::from_blocks {folder netlist} {
    variable vref
    foreach name {clock ota slew comparator} {
        set path [file join $folder $name.log]
        if {![file readable $path]} {
            error "no $name run at $path"
        }
        set channel [open $path r]
        set logs($name) [read $channel]
        close $channel
    }

    # phase and gap lengths of the clock generator
    set clock [clock_lengths $logs(clock)]
    dict with clock {}

    # noise terms and the summing-node capacitance, at the corner's own temperature
    set powers [noise_budget::read_powers [file join $folder noise_powers.txt]]
    set noise [noise_budget::estimate $powers]
    set cp [dict get $powers cp]
    set geometry [capacitor_geometry $netlist]

    # OTA gain and the loop crossing of each phase
    set gain_db [figure $logs(ota) dc_gain_db]
    set crossing1 [crossing $logs(ota) loop1]
    set crossing2 [crossing $logs(ota) loop2]

    set slew [figure $logs(slew) slew_v_per_s]
    set carea [figure $logs(slew) cap_carea]
    set offset [figure $logs(comparator) offset_v]

    # capacitors of the netlist at the corner's density
    foreach name {cs1 cf1 cs2 cf2} {
        set $name [capacitance [dict get $geometry $name] $carea]
    }
    set temperature [expr {[dict get $powers temp_c] + 273.15}]
    set osr [dict get $powers osr]

    set ugbw [bandwidth $crossing1 $crossing2 $cs1 $cf1 $cs2 $cf2 $cp]
    lassign [noise_parameters $noise $osr] white flicker

    set params [dict create \
        cs1 $cs1 cf1 $cf1 cs2 $cs2 cf2 $cf2 cp $cp vref $vref \
        ota_gain [expr {10 ** ($gain_db / 20.0)}] ota_ugbw $ugbw ota_slew $slew \
        t_phase1 $t_phase1 t_phase2 $t_phase2 t_gap1 $t_gap1 t_gap2 $t_gap2 \
        white_vrms $white flicker_v2 $flicker temperature $temperature \
        comparator_offset $offset]
    set sources [dict create \
        dc_gain_db $gain_db crossing_phase1_hz $crossing1 crossing_phase2_hz $crossing2 \
        thermal_uvrms [dict get $noise thermal_uvrms] leakage_uvrms [dict get $noise leakage_uvrms] \
        flicker_uvrms [dict get $noise flicker_uvrms] ktc_uvrms [dict get $noise ktc_uvrms] \
        cs1_units [lindex [dict get $geometry cs1] 2] cf1_units [lindex [dict get $geometry cf1] 2] \
        cs2_units [lindex [dict get $geometry cs2] 2] cf2_units [lindex [dict get $geometry cf2] 2]]
    return [list $params $sources]
}

# The commit that a model bench runs, as a line of its log, so that figures
# made later from the log can name it
proc model_params::source_line {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short=7 HEAD} commit]} {
        return "model bench run of commit unknown"
    }
    set changed [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} status] || $status ne ""}]
    return "model bench run of commit $commit[expr {$changed ? " with local changes" : ""}]"
}

# A model bench run named by its commit and the command that made it, from
# the bench's log and its run folder (FOLDER/spec/model/CORNER)
proc model_params::run_name {folder {config serapha}} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "no model bench log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^model bench run of commit ([0-9a-f]{7,40})( with local changes)?$} $text -> commit changes]} {
        error "the model bench log at $path names no commit"
    }
    set parts [file split [file normalize $folder]]
    if {[llength $parts] < 4 || [lindex $parts end-2] ne "spec" || [lindex $parts end-1] ne "model"} {
        error "$folder is not a model bench run folder (OUT/spec/model/CORNER)"
    }
    set corner [lindex $parts end]
    set out [lrange $parts 0 end-3]
    if {[lrange $out end-2 end] eq [list build signoff $config]} {
        set command "signoff run signoff/$config.toml"
    } else {
        set first [lsearch -exact $out build]
        set out [expr {$first >= 0 ? [file join {*}[lrange $out $first end]] : [lindex $out end]}]
        set command "signoff sim signoff/$config.toml model --corner $corner --out $out"
    }
    return "commit $commit$changes, $command"
}

# The model's parameters as a model bench's log printed them
proc model_params::from_log {path} {
    if {![file readable $path]} {
        error "no model bench log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach name {cs1 cf1 cs2 cf2 cp vref ota_gain ota_ugbw ota_slew t_phase1 t_phase2
            t_gap1 t_gap2 white_vrms flicker_v2 temperature comparator_offset} {
        dict set params $name [figure $text $name]
    }
    return $params
}

# The model's parameters alone, for other benches
proc model_params::derive {folder} {
    return [lindex [derive_all $folder] 0]
}
