# Tests of the spectrum and SNDR of the model bench
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model spectrum.tcl]

# seeded Gaussian samples by Box-Muller
proc gaussian {seed count sigma} {
    expr {srand($seed)}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        lappend values [expr {$sigma * sqrt(-2 * log($u1)) * cos(2 * acos(-1) * $u2)}]
    }
    return $values
}

proc tone {count fs amplitude frequency {offset 0.0}} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $i / $fs)}]
    }
    return $values
}

proc add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

set count 16384
set fs 100e3
set noise [gaussian 7 $count 2e-3]
set signal [tone $count $fs 0.3 100.0]

# Expected SNDR of a tone of amplitude A in white noise of variance s2, with
# k noise bins in the band: A^2 N / (4 k s2).
proc expected_db {amplitude sigma count fs f_low f_high} {
    set resolution [expr {$fs / $count}]
    set bins [expr {int(floor($f_high / $resolution)) - int(ceil($f_low / $resolution)) + 1 - 9}]
    return [expr {10 * log10($amplitude ** 2 * $count / (4.0 * $bins * $sigma ** 2))}]
}

test known-sndr {a tone in white noise gives the SNDR that its levels set} -body {
    set result [spectrum::sndr [add $signal $noise] $fs 0.5 40e3]
    set error [expr {[dict get $result sndr_db] - [expected_db 0.3 2e-3 $count $fs 0.5 40e3]}]
    expr {abs($error) < 0.5}
} -result 1

test double-noise {twice the noise rms costs 6 dB} -body {
    set once [dict get [spectrum::sndr [add $signal $noise] $fs 0.5 40e3] sndr_db]
    set twice [dict get [spectrum::sndr [add $signal [lmap x $noise {expr {2 * $x}}]] $fs 0.5 40e3] sndr_db]
    format %.2f [expr {$once - $twice}]
} -result 6.02

test tone-found {the signal is found at its own frequency} -body {
    set result [spectrum::sndr [add $signal $noise] $fs 0.5 390]
    expr {abs([dict get $result signal_hz] - 100.0) < $fs / $count}
} -result 1

test band-limits-noise {noise outside the band is not counted} -body {
    set wide [dict get [spectrum::sndr [add $signal $noise] $fs 0.5 40e3] sndr_db]
    set narrow [dict get [spectrum::sndr [add $signal $noise] $fs 0.5 390] sndr_db]
    # about 6490 noise bins against 54, 20.8 dB
    expr {$narrow - $wide > 19 && $narrow - $wide < 23}
} -result 1

test out-of-band-tone {a large tone above the band is not counted} -body {
    set plain [dict get [spectrum::sndr [add $signal $noise] $fs 0.5 390] sndr_db]
    set loud [add [add $signal $noise] [tone $count $fs 0.5 2000.0]]
    set other [dict get [spectrum::sndr $loud $fs 0.5 390] sndr_db]
    expr {abs($plain - $other) < 0.1}
} -result 1

test in-band-tone {a second tone inside the band is counted as distortion} -body {
    set plain [dict get [spectrum::sndr [add $signal $noise] $fs 0.5 390] sndr_db]
    set spur [add [add $signal $noise] [tone $count $fs 0.003 300.0]]
    set other [dict get [spectrum::sndr $spur $fs 0.5 390] sndr_db]
    # a spur 40 dB under the tone
    expr {$other < 40.5 && $other > 39.0 && $plain > 50}
} -result 1

test dc-offset {a DC offset is not counted} -body {
    set plain [dict get [spectrum::sndr [add $signal $noise] $fs 0.5 390] sndr_db]
    set shifted [dict get [spectrum::sndr [add [tone $count $fs 0.3 100.0 0.05] $noise] $fs 0.5 390] sndr_db]
    expr {abs($plain - $shifted) < 0.1}
} -result 1

test bitstream-sign {an inverted bitstream gives the same SNDR} -body {
    set bits [lmap x [add $signal $noise] {expr {$x > 0 ? 1 : -1}}]
    set inverted [lmap x $bits {expr {-$x}}]
    expr {[dict get [spectrum::sndr $bits $fs 0.5 390] sndr_db] == [dict get [spectrum::sndr $inverted $fs 0.5 390] sndr_db]}
} -result 1

test garbled-sample {a sample that is no number fails} -body {
    spectrum::sndr [lreplace $signal 10 10 x] $fs 0.5 390
} -returnCodes error -match glob -result {sample 'x' is not a number}

test short-record {a record that is no power of two fails} -body {
    spectrum::sndr [lrange $signal 0 999] $fs 0.5 390
} -returnCodes error -match glob -result {sample count 1000 *}

test band-beyond-nyquist {a band past fs/2 fails} -body {
    spectrum::sndr $signal $fs 0.5 60e3
} -returnCodes error -match glob -result {band *}

test no-tone {a record whose in-band tone is not the expected one reads far below 0 dB} -body {
    set result [spectrum::sndr [add [tone $count $fs 0.01 300.0] $noise] $fs 0.5 390 100.0]
    expr {[dict get $result sndr_db] < -10}
} -result 1

test expected-tone {given its frequency, the tone reads as without it} -body {
    set record [add $signal $noise]
    expr {abs([dict get [spectrum::sndr $record $fs 0.5 390 100.0] sndr_db]
        - [dict get [spectrum::sndr $record $fs 0.5 390] sndr_db]) < 1e-9}
} -result 1

test constant-record {a bitstream stuck at one level reads at the floor, not as an error} -body {
    dict get [spectrum::sndr [lrepeat $count -1] $fs 0.5 390 100.0] sndr_db
} -result -200.0

test tone-only-elsewhere {a record whose only tone is above the band reads far below 0 dB} -body {
    expr {[dict get [spectrum::sndr [tone $count $fs 0.3 6103.515625] $fs 0.5 390 100.0] sndr_db] < -10}
} -result 1

test expected-tone-outside {an expected tone beyond the band fails} -body {
    spectrum::sndr [add $signal $noise] $fs 0.5 390 1000.0
} -returnCodes error -match glob -result {no tone inside the band*}

test tone-at-edge {a tone at the band's edge fails} -body {
    spectrum::sndr [add [tone $count $fs 0.3 388.0] $noise] $fs 0.5 390
} -returnCodes error -match glob -result {no tone inside the band*}

cleanupTests
