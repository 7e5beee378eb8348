#!/usr/bin/env tclsh
# Datasheet figures of the model from the parameters of one model bench run
#   tclsh scripts/model_figures.tcl plots|budget|spectrum3|budget3|tones3 RUN_FOLDER
# spectrum3, budget3 and tones3 take a run of Serapha3's model bench.
# RUN_FOLDER is the model bench's run folder, for example
# build/sim_model_tt/spec/model/tt, whose command.log holds the parameters.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model params.tcl]
source [file join $root model run.tcl]
source [file join $root model spectrum.tcl]
source [file join $root model params3.tcl]
source [file join $root model run3.tcl]

set fs 100e3
set samples 65536
set frequency 100.0
set band {0.5 390.0}
set seed 1

# SNDR of the model for a sine of the given amplitude, and the spectrum;
# runner is the model's bitstream command, Serapha's or Serapha3's
proc run_sine {folder params amplitude {runner model_run::bits}} {
    global fs samples frequency band seed
    set bits [$runner $folder $params $seed \
        [dict create amplitude $amplitude frequency $frequency] $samples 0]
    set result [spectrum::sndr $bits $fs {*}$band $frequency]
    dict set result powers [spectrum::powers $bits]
    return $result
}

# in-band noise, input-referred in uVrms, from the SNDR at 0.30 of the reference
proc noise_uvrms {params sndr_db} {
    expr {1e6 * [dict get $params vref] * 0.30 / sqrt(2) * 10 ** (-$sndr_db / 20.0)}
}

# noise that a term adds in power to the quantisation noise
proc added_uvrms {total quantisation} {
    if {$total < 0 || $quantisation < 0} {
        error "negative noise figure"
    }
    expr {$total > $quantisation ? sqrt($total ** 2 - $quantisation ** 2) : 0.0}
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot << $script
}

proc plots {run params scratch} {
    global root fs samples band
    set name [model_params::run_name $run]
    set comma [string first ", " $name]
    set name "[string range $name 0 [expr {$comma - 1}]]\\n[string range $name [expr {$comma + 2}] end]"

    # output spectrum at 0.30 of the reference
    set result [run_sine [file join $scratch sine] $params 0.30]
    set scale [expr {4.0 / ($samples * [tcl::mathop::+ {*}[lmap w [spectrum::window $samples] {expr {$w * $w}}]])}]
    set data [file join $scratch spectrum.dat]
    set channel [open $data w]
    set k 0
    foreach power [dict get $result powers] {
        if {$k > 0} {
            puts $channel "[expr {$k * $fs / $samples}] [expr {10 * log10(max($power * $scale, 1e-30))}]"
        }
        incr k
    }
    close $channel
    set sndr [format %.1f [dict get $result sndr_db]]
    set output [file join $root doc model_spectrum.png]
    lassign $band low high
    gnuplot [subst -nocommands {
        set terminal pngcairo size 900,540 font "sans,10" noenhanced
        set output '$output'
        set logscale x
        set xrange [1:50000]
        set yrange [-180:0]
        set grid
        set xlabel 'frequency (Hz)'
        set ylabel 'power per bin, dB of a full-scale sine'
        set title "Model output, 100 Hz sine at 0.30 of the reference, 65536 samples, SNDR $sndr dB\\nmodel, parameters of the model bench run of $name"
        set object 1 rect from $low, graph 0 to $high, graph 1 fc rgb '#dde8f8' fs solid noborder behind
        set label 1 'signal band, 0.5 to 390 Hz' at 2, -10
        plot '$data' using 1:2 with lines lw 1 lc rgb '#1f4e9a' notitle
    }]
    puts "doc/model_spectrum.png: SNDR $sndr dB"

    # SNDR against input level
    set data [file join $scratch level.dat]
    set channel [open $data w]
    foreach amplitude {0.001 0.003 0.01 0.03 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8} {
        if {[catch {run_sine [file join $scratch level] $params $amplitude} result]} {
            error "at amplitude $amplitude: $result"
        }
        set sndr [dict get $result sndr_db]
        puts $channel "[expr {20 * log10($amplitude)}] $sndr"
        puts [format "amplitude %.3f of the reference: SNDR %.1f dB" $amplitude $sndr]
    }
    close $channel
    set output [file join $root doc model_sndr_level.png]
    gnuplot [subst -nocommands {
        set terminal pngcairo size 900,540 font "sans,10" noenhanced
        set output '$output'
        set grid
        set key top left
        set xrange [-62:0]
        set xlabel 'sine amplitude, dB of the reference'
        set ylabel 'SNDR (dB), 0.5 to 390 Hz'
        set title "Model SNDR against input level, 100 Hz sine, 65536 samples\\nmodel, parameters of the model bench run of $name"
        plot '$data' using 1:2 with linespoints lw 1.5 pt 7 lc rgb '#1f4e9a' title 'model', 64 with lines dt 2 lc rgb '#b03030' title 'the specification at 0.30, 64 dB'
    }]
    puts "doc/model_sndr_level.png written"
}

# Serapha3's output spectrum at 0.30 of the reference, beside Serapha's
proc spectrum3 {run params scratch} {
    global root fs samples frequency band seed
    set name [model_params::run_name $run serapha3]
    set comma [string first ", " $name]
    set name "[string range $name 0 [expr {$comma - 1}]]\\n[string range $name [expr {$comma + 2}] end]"
    set bits [model_run3::bits [file join $scratch sine3] $params $seed \
        [dict create amplitude 0.30 frequency $frequency] $samples 0]
    set result [spectrum::sndr $bits $fs {*}$band $frequency]
    set scale [expr {4.0 / ($samples * [tcl::mathop::+ {*}[lmap w [spectrum::window $samples] {expr {$w * $w}}]])}]
    set data [file join $scratch spectrum3.dat]
    set channel [open $data w]
    set k 0
    foreach power [spectrum::powers $bits] {
        if {$k > 0} {
            puts $channel "[expr {$k * $fs / $samples}] [expr {10 * log10(max($power * $scale, 1e-30))}]"
        }
        incr k
    }
    close $channel
    set sndr [format %.1f [dict get $result sndr_db]]
    set output [file join $root doc model_spectrum_serapha3.png]
    lassign $band low high
    gnuplot [subst -nocommands {
        set terminal pngcairo size 900,540 font "sans,10" noenhanced
        set output '$output'
        set logscale x
        set xrange [1:50000]
        set yrange [-180:0]
        set grid
        set xlabel 'frequency (Hz)'
        set ylabel 'power per bin, dB of a full-scale sine'
        set title "Serapha3 model output, 100 Hz sine at 0.30 of the reference, 65536 samples, SNDR $sndr dB\\nmodel, parameters of the model bench run of $name"
        set object 1 rect from $low, graph 0 to $high, graph 1 fc rgb '#dde8f8' fs solid noborder behind
        set label 1 'signal band, 0.5 to 390 Hz' at 2, -10
        plot '$data' using 1:2 with lines lw 1 lc rgb '#1f4e9a' notitle
    }]
    puts "doc/model_spectrum_serapha3.png: SNDR $sndr dB"
}

# Mean power in dB of each slice of width Hz from low up to high, as a list
# of slice start frequencies and levels, from the powers of bins 0 to N/2
proc slice_levels {powers fs low high width} {
    set bins [llength $powers]
    if {$bins < 33} {
        error "too few bins for slices: $bins"
    }
    set resolution [expr {$fs / (2.0 * ($bins - 1))}]
    set slices {}
    for {set f $low} {$f + $width <= $high + 1e-9} {set f [expr {$f + $width}]} {
        set first [expr {int(ceil($f / $resolution))}]
        set last [expr {int(ceil(($f + $width) / $resolution)) - 1}]
        if {$last < $first || $last >= $bins} {
            error "slice at $f Hz holds no bin below fs/2"
        }
        set sum 0.0
        foreach power [lrange $powers $first $last] {
            if {![string is double -strict $power] || $power < 0} {
                error "bin power '$power' is not a power"
            }
            set sum [expr {$sum + $power}]
        }
        lappend slices $f [expr {10 * log10(max($sum / ($last - $first + 1), 1e-300))}]
    }
    return $slices
}

# Start of the slice with the largest rise in level over the slice below it.
# The shaped noise climbs by a fraction of a dB a slice, and a tone edge
# by several dB at once.
proc largest_step {slices} {
    if {[llength $slices] < 4 || [llength $slices] % 2} {
        error "at least two slices of frequency and level are needed, not '$slices'"
    }
    set best {}
    set below {}
    foreach {f level} $slices {
        if {![string is double -strict $level]} {
            error "slice level '$level' is not a number"
        }
        if {$below ne {} && ($best eq {} || $level - $below > $rise)} {
            set best $f
            set rise [expr {$level - $below}]
        }
        set below $level
    }
    return $best
}

# The high-frequency tones of Serapha3's bitstream: where the output power
# steps up, for sines of three amplitudes. A 1-bit loop whose input dwells
# at u makes its pattern tones at fs (1 - |u|) / 2 and above, so the power
# steps up at fs (1 - A) / 2 for a sine of amplitude A.
proc tones3 {run params scratch} {
    global fs
    puts "high-frequency step of Serapha3's model output, 100 Hz sines, 1 kHz slices from 20 to 50 kHz, parameters of the model bench run of [model_params::run_name $run serapha3]"
    puts [format "%-10s %12s %16s" amplitude "step (kHz)" "fs (1 - A) / 2"]
    foreach amplitude {0.30 0.20 0.10} {
        set result [run_sine [file join $scratch tones3] $params $amplitude model_run3::bits]
        set step [largest_step [slice_levels [dict get $result powers] $fs 20e3 50e3 1e3]]
        puts [format "%-10.2f %12.0f %16.0f" $amplitude [expr {$step / 1e3}] [expr {$fs * (1 - $amplitude) / 2e3}]]
    }
}

# Each term alone on top of the ideal loop. The noise terms are the in-band
# noise that they add in power to the quantisation noise, and gain and
# settling the SNDR that they cost. Each noise term runs at ten times its rms
# and is scaled back, because at its own level it is no larger than the
# quantisation noise's spread from seed to seed.
# budget3 does the same for Serapha3, whose kT/C term holds Cs3 and whose
# settling term holds its third phase and gap.
proc budget3 {run params scratch} {
    budget $run $params $scratch serapha3
}

proc budget {run params scratch {variant serapha}} {
    if {$variant eq "serapha3"} {
        set runner model_run3::bits
        set capacitors [dict filter $params key cs1 cf1 cs2 cf2 cs3 cf3 cp vref]
        set timing [dict filter $params key ota_ugbw ota_slew t_phase1 t_phase2 t_phase3 t_gap1 t_gap2 t_gap3]
        set ktc_label "kT/C, Cs1 phase 1, Cs2 and Cs3"
    } else {
        set runner model_run::bits
        set capacitors [dict filter $params key cs1 cf1 cs2 cf2 cp vref]
        set timing [dict filter $params key ota_ugbw ota_slew t_phase1 t_phase2 t_gap1 t_gap2]
        set ktc_label "kT/C, Cs1 phase 1 and Cs2"
    }
    set cases [dict create \
        ideal {} \
        ktc [dict create temperature [expr {100 * [dict get $params temperature]}]] \
        thermal [dict create white_vrms [expr {10 * [dict get $params white_vrms]}]] \
        flicker [dict create flicker_v2 [expr {100 * [dict get $params flicker_v2]}]] \
        gain [dict merge $capacitors [dict create ota_gain [dict get $params ota_gain]]] \
        settling [dict merge $capacitors $timing] \
        all $params]
    # Without noise the quantisation noise of a 1-bit loop is a fixed pattern
    # whose in-band power moves by a dB or more with any small change, so
    # every case gets 10 uV of white dither per sample (0.9 uV in band) and
    # its figure is the mean power over the seeds. The spread of the ideal
    # case over the seeds is printed as the resolution of the losses.
    global seed
    set sndr [dict create]
    set spread {}
    dict for {name case} $cases {
        set powers {}
        set seeds [expr {$name in {ktc thermal flicker} ? {1 2 3 4} : {1 2 3 4 5 6 7 8}}]
        foreach seed $seeds {
            set setting [dict merge {vref 0.6 white_vrms 1e-5} $case]
            set result [run_sine [file join $scratch budget] $setting 0.30 $runner]
            lappend powers [expr {[dict get $result noise_power] / [dict get $result signal_power]}]
            if {$name eq "ideal"} {
                lappend spread [dict get $result sndr_db]
            }
        }
        dict set sndr $name [expr {-10 * log10([tcl::mathop::+ {*}$powers] / [llength $powers])}]
    }
    set seed 1
    set ideal [dict get $sndr ideal]
    set quantisation [noise_uvrms $params $ideal]
    puts "error budget of the $variant model, 100 Hz sine at 0.30 of the reference, parameters of the model bench run of [model_params::run_name $run $variant]"
    puts [format "%-34s %8s %14s" term "SNDR dB" "in-band uVrms"]
    puts [format "%-34s %8.2f %14.1f" "quantisation (ideal loop, dithered)" $ideal $quantisation]
    foreach {name label} [list ktc $ktc_label thermal "OTA thermal, sampled" flicker "OTA flicker"] {
        set total [noise_uvrms $params [dict get $sndr $name]]
        set added [expr {[added_uvrms $total $quantisation] / 10.0}]
        set alone [expr {-20 * log10(sqrt($quantisation ** 2 + $added ** 2) / $quantisation) + $ideal}]
        puts [format "%-34s %8.2f %14.1f" $label $alone $added]
    }
    foreach {name label} {gain "finite gain, SNDR loss" settling "settling and slew, SNDR loss"} {
        puts [format "%-34s %8.2f %14s" $label [dict get $sndr $name] \
            [format "%.2f dB" [expr {$ideal - [dict get $sndr $name]}]]]
    }
    puts [format "%-34s %8.2f %14.1f" "every term, as the model bench" [dict get $sndr all] \
        [noise_uvrms $params [dict get $sndr all]]]
    puts [format "ideal loop over the seeds: %.2f to %.2f dB" [tcl::mathfunc::min {*}$spread] [tcl::mathfunc::max {*}$spread]]
    puts "each figure is the mean noise power of seeds 1 to 8 (1 to 4 for the noise terms),"
    puts "65536 samples each, with 10 uV of dither, and a noise term's SNDR is that of the"
    puts "dithered ideal loop with the term added in power"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {plots budget spectrum3 budget3 tones3}} {
        puts stderr "usage: tclsh scripts/model_figures.tcl plots|budget|spectrum3|budget3|tones3 RUN_FOLDER"
        exit 2
    }
    lassign $argv mode run
    if {[catch {
        if {$mode in {spectrum3 budget3 tones3}} {
            set params [model_params3::from_log [file join $run command.log]]
        } else {
            set params [model_params::from_log [file join $run command.log]]
        }
        set scratch [file join $root build model_figures]
        file mkdir $scratch
        $mode $run $params $scratch
    } message]} {
        puts stderr "model_figures: $message"
        exit 1
    }
}
