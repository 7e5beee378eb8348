# Windowed spectrum and in-band SNDR of a bitstream

package require math::fourier

namespace eval spectrum {
    # four-term Blackman-Harris, main lobe of four bins each side
    variable coefficients {0.35875 0.48829 0.14128 0.01168}
    variable lobe 4
    # SNDR of a record with no power at its tone
    variable floor_db -200.0
}

proc spectrum::window {count} {
    variable coefficients
    lassign $coefficients a0 a1 a2 a3
    set step [expr {2.0 * acos(-1) / $count}]
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        lappend weights [expr {$a0 - $a1 * cos($step * $i) + $a2 * cos(2 * $step * $i)
            - $a3 * cos(3 * $step * $i)}]
    }
    return $weights
}

# Power in each bin from 0 to fs/2 of the windowed samples. The window-weighted
# mean is taken off first, so a DC offset does not leak into the lowest bins.
proc spectrum::powers {samples} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "sample count $count is not a power of two of at least 64"
    }
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample '$value' is not a number"
        }
    }
    set weights [window $count]
    set mean [expr {[tcl::mathop::+ {*}[lmap w $weights x $samples {expr {$w * $x}}]]
        / [tcl::mathop::+ {*}$weights]}]
    set windowed [lmap w $weights x $samples {expr {$w * ($x - $mean)}}]
    set powers {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $bin re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# SNDR in dB over f_low to f_high. The signal is the main lobe around the
# bin of f_signal, or without it around the largest in-band bin, and the
# noise every other bin in the band. A record that carries no tone at
# f_signal (a modulator that does not pass its input) reads far below 0 dB.
proc spectrum::sndr {samples fs f_low f_high {f_signal {}}} {
    variable lobe
    variable floor_db
    if {!($f_low >= 0 && $f_high > $f_low && $f_high <= $fs / 2.0)} {
        error "band $f_low to $f_high Hz does not fit 0 to fs/2"
    }
    set powers [powers $samples]
    set resolution [expr {double($fs) / [llength $samples]}]
    set first [expr {int(ceil($f_low / $resolution))}]
    set last [expr {int(floor($f_high / $resolution))}]
    if {$f_signal ne {}} {
        set peak [expr {int(round($f_signal / $resolution))}]
    } else {
        set peak $first
        for {set k $first} {$k <= $last} {incr k} {
            if {[lindex $powers $k] > [lindex $powers $peak]} {
                set peak $k
            }
        }
    }
    set signal 0.0
    set noise 0.0
    for {set k $first} {$k <= $last} {incr k} {
        if {abs($k - $peak) <= $lobe} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } else {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$peak - $first <= $lobe || $last - $peak <= $lobe} {
        error "no tone inside the band: the signal bin at [expr {$peak * $resolution}] Hz lies at its edge"
    }
    # A record with nothing at the tone (a stuck bitstream, or a modulator
    # that does not pass its input) has no finite SNDR, so it reads at the
    # floor, below every limit.
    if {$signal <= 0} {
        return [dict create sndr_db $floor_db signal_hz [expr {$peak * $resolution}] \
            signal_power $signal noise_power $noise]
    }
    if {$noise <= 0} {
        error "no noise in the band"
    }
    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] \
        signal_hz [expr {$peak * $resolution}] \
        signal_power $signal noise_power $noise]
}
