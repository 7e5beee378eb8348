# Runs the real-number model of the modulator in Icarus and reads its bitstream

namespace eval model_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {cs1 cf1 cs2 cf2 cp vref ota_gain ota_ugbw ota_slew t_phase1 t_phase2 t_gap1 t_gap2
        white_vrms flicker_v2 temperature comparator_offset reset_decision}
}

# Bitstream of the model as a list of +1 and -1, one a period, read on DOUT in
# the middle of phase 1. params holds any of the model's parameters (the rest
# stay ideal), input either level (DC) or amplitude and frequency (sine, Hz),
# both in units of the reference. With from_reset, period 0 is the first full
# period after reset release, as on the transistor loop bench. Otherwise the
# first 1024 periods after release are dropped.
proc model_run::bits {folder params seed input samples {from_reset 1}} {
    variable root
    variable names
    foreach command {iverilog vvp} {
        if {[auto_execok $command] eq ""} {
            error "$command is not installed"
        }
    }
    if {![string is integer -strict $samples] || $samples <= 0} {
        error "sample count must be a positive integer, not '$samples'"
    }
    if {![string is integer -strict $seed]} {
        error "seed must be an integer, not '$seed'"
    }
    set options [parameter_options serapha_run_tb $params]
    dict for {name value} $input {
        if {$name ni {level amplitude frequency}} {
            error "unknown input setting $name"
        }
        if {![string is double -strict $value]} {
            error "input $name is not a number: '$value'"
        }
        lappend options -Pserapha_run_tb.$name=[format %.17g $value]
    }
    lappend options -Pserapha_run_tb.seed=$seed -Pserapha_run_tb.samples=$samples
    lappend options -Pserapha_run_tb.skipped=[expr {$from_reset ? 0 : 1024}]

    file mkdir $folder
    set image [file join $folder model_run.vvp]
    set output [file join $folder bits.txt]
    file delete $image $output
    exec iverilog -g2012 -o $image {*}$options \
        [file join $root model serapha.sv] [file join $root model run_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n model_run.vvp > vvp.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp failed: $message"
    }
    return [read_bits $output $samples]
}

# iverilog options that set the model's parameters on a testbench
proc model_run::parameter_options {top params} {
    variable names
    set options {}
    dict for {name value} $params {
        if {$name ni $names} {
            error "unknown model parameter $name"
        }
        if {![string is double -strict $value]} {
            error "model parameter $name is not a number: '$value'"
        }
        lappend options -P$top.$name=[format %.17g $value]
    }
    return $options
}

# The model stepped over a transistor record (model/step_tb.sv). rows are
# d x1 x2 u a period, in units of the reference. With step, every period
# from 1 on starts from the record's previous period. Otherwise the model
# takes period 0 from the record and runs free. Returns one row of
# d x1 x2 y a period: the model's bit, its states and its decision on x2.
proc model_run::steps {folder params rows step} {
    variable root
    foreach command {iverilog vvp} {
        if {[auto_execok $command] eq ""} {
            error "$command is not installed"
        }
    }
    if {[llength $rows] < 2} {
        error "a record of [llength $rows] periods is too short to step"
    }
    set lines {}
    foreach row $rows {
        if {[llength $row] < 4} {
            error "record row '$row' is not d x1 x2 u"
        }
        lassign $row d x1 x2 u
        if {$d ne "1" && $d ne "-1"} {
            error "record row '$row' has no bit of +-1"
        }
        foreach value [list $x1 $x2 $u] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e3}} sane] || !$sane} {
                error "record row '$row' holds no state"
            }
        }
        lappend lines [format "%d %.17g %.17g %.17g" $d $x1 $x2 $u]
    }
    file mkdir $folder
    set channel [open [file join $folder given.txt] w]
    puts $channel [join $lines "\n"]
    close $channel

    set options [parameter_options serapha_step_tb $params]
    lappend options -Pserapha_step_tb.periods=[llength $rows] -Pserapha_step_tb.step=[expr {$step ? 1 : 0}]
    set image [file join $folder step.vvp]
    set output [file join $folder steps.txt]
    file delete $image $output
    exec iverilog -g2012 -o $image {*}$options \
        [file join $root model serapha.sv] [file join $root model step_tb.sv] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n step.vvp > step.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp failed on the stepped model: $message"
    }
    return [read_steps $output [llength $rows]]
}

# A table that the model writes: the header columns, then one row a period
# numbered from 0, with d and y as +-1 and the states as numbers. Returns the
# rows without their numbers. what names the table in errors.
proc model_run::read_rows {path what columns count} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne [join $columns]} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $columns]} {
            error "unparsed line in $path: $line"
        }
        set row {}
        foreach column $columns value $line {
            switch -- $column {
                n {set good [expr {[string is integer -strict $value] && $value == [llength $rows]}]}
                d - y {set good [expr {$value in {1 -1}}]}
                default {set good [string is double -strict $value]}
            }
            if {!$good} {
                error "unparsed line in $path: $line"
            }
            if {$column ne "n"} {
                lappend row $value
            }
        }
        lappend rows $row
    }
    if {[llength $rows] != $count} {
        error "$what at $path holds [llength $rows] periods, $count expected"
    }
    return $rows
}

# Rows of d x1 x2 y from model/step_tb.sv, count of them after the header
proc model_run::read_steps {path count} {
    return [read_rows $path "stepped model table" {n d x1 x2 y} $count]
}

proc model_run::read_bits {path samples} {
    if {![file readable $path]} {
        error "no bitstream at $path"
    }
    set channel [open $path r]
    set bits [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $bits] != $samples} {
        error "bitstream at $path holds [llength $bits] bits, $samples expected"
    }
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "bit '$bit' in $path is not +1 or -1"
        }
    }
    return $bits
}

# States of a model run from reset, as model/run_tb.sv writes them: one row
# of d x1 x2 a period (x2 as phase 1 ends, x1 as phase 2 ends, in units of
# the reference), count rows after the header n d x1 x2.
proc model_run::read_states {path count} {
    return [read_rows $path "state table" {n d x1 x2} $count]
}

# The model's seed: the run's mismatch seed under signoff, or 1
proc model_run::seed {} {
    if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
        return $::env(SIGNOFF_SEED)
    }
    return 1
}

# Mean of a +-1 bitstream
proc model_run::mean {bits} {
    if {[llength $bits] == 0} {
        error "empty bitstream"
    }
    return [expr {double([tcl::mathop::+ {*}$bits]) / [llength $bits]}]
}
