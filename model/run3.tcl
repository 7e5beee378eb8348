# Runs Serapha3's real-number model in Icarus: bitstream, DC range and overload

source [file join [file dirname [info script]] run.tcl]

namespace eval model_run3 {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {cs1 cf1 cs2 cf2 cs3 cf3 cp vref ota_gain ota_ugbw ota_slew output_range
        t_phase1 t_phase2 t_phase3 t_gap1 t_gap2 t_gap3
        white_vrms flicker_v2 temperature comparator_offset reset_decision}
}

# iverilog options that set the model's parameters on a testbench
proc model_run3::parameter_options {top params} {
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

# Compiles testbench top from model/NAME.sv with the model and runs it in folder.
proc model_run3::simulate {folder top bench options {source {}}} {
    variable root
    foreach command {iverilog vvp} {
        if {[auto_execok $command] eq ""} {
            error "$command is not installed"
        }
    }
    if {$source eq {}} {
        set source [file join $root model serapha3.sv]
    }
    file mkdir $folder
    set image [file join $folder $top.vvp]
    file delete $image
    exec iverilog -g2012 -o $image {*}$options $source [file join $root model $bench.sv] 2>@1
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -n $top.vvp > $top.log 2>@1} message]
    cd $here
    if {$failed} {
        error "vvp failed on $top: $message"
    }
}

# Bitstream of the model as a list of +1 and -1, one a period, read on DOUT
# in the middle of phase 1. input holds level (DC) or amplitude and
# frequency (sine, Hz), and may add level_after and step_at for a DC step at
# that period. With from_reset, period 0 is the first full period after
# reset release. Otherwise the first 1024 periods are dropped. The states of
# the first states_kept periods go to states.txt.
proc model_run3::bits {folder params seed input samples {from_reset 1} {states_kept 256}} {
    if {![string is integer -strict $samples] || $samples <= 0} {
        error "sample count must be a positive integer, not '$samples'"
    }
    if {![string is integer -strict $seed]} {
        error "seed must be an integer, not '$seed'"
    }
    set top serapha3_run_tb
    set options [parameter_options $top $params]
    dict for {name value} $input {
        if {$name ni {level amplitude frequency level_after step_at}} {
            error "unknown input setting $name"
        }
        if {![string is double -strict $value]} {
            error "input $name is not a number: '$value'"
        }
        if {$name eq "step_at"} {
            lappend options -P$top.$name=$value
        } else {
            lappend options -P$top.$name=[format %.17g $value]
        }
    }
    lappend options -P$top.seed=$seed -P$top.samples=$samples -P$top.states_kept=$states_kept
    lappend options -P$top.skipped=[expr {$from_reset ? 0 : 1024}]
    file delete [file join $folder bits.txt]
    simulate $folder $top serapha3_run_tb $options
    return [model_run::read_bits [file join $folder bits.txt] $samples]
}

# Rows of d x1 x2 x3 clipped from states.txt, count of them
proc model_run3::read_states {path count} {
    return [model_run::read_rows $path "state table" {n d x1 x2 x3 clipped} $count]
}

# Rows of level mean peak clipped from the range testbench, sorted by level
proc model_run3::read_range {path} {
    if {![file readable $path]} {
        error "no range table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "level mean peak clipped"} {
        error "unexpected header in $path: [lindex $lines 0]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "unparsed line in $path: $line"
        }
        lassign $line level mean peak clipped
        foreach value [list $level $mean $peak] {
            if {![string is double -strict $value]} {
                error "unparsed line in $path: $line"
            }
        }
        if {![string is digit -strict $clipped]} {
            error "unparsed line in $path: $line"
        }
        lappend rows $line
    }
    if {[llength $rows] < 3} {
        error "range table at $path holds [llength $rows] levels"
    }
    return [lsort -real -index 0 $rows]
}

# Stable DC range from reset: the largest level such that every level of the
# table up to it in size, of either sign, ran without a clipped phase and
# with its bit mean within tolerance of the input. Levels of the table must
# include 0, which must itself be stable.
proc model_run3::stable_range {rows {tolerance 0.01}} {
    set worst {}
    set levels {}
    foreach row $rows {
        lassign $row level mean peak clipped
        lappend levels [expr {abs($level)}]
        if {$clipped > 0 || abs($mean - $level) > $tolerance} {
            if {$worst eq {} || abs($level) < $worst} {
                set worst [expr {abs($level)}]
            }
        }
    }
    if {[lsearch -real $levels 0.0] < 0} {
        error "the range table holds no level of 0"
    }
    if {$worst eq {}} {
        error "every level of the table is stable, so the range lies beyond it"
    }
    if {$worst == 0.0} {
        error "the loop is not stable at a DC input of 0"
    }
    set stable 0.0
    foreach level $levels {
        if {$level < $worst} {
            set stable [expr {max($stable, $level)}]
        }
    }
    return $stable
}

# The range table of the model at levels step k for |k| <= steps
proc model_run3::range {folder params seed {step 0.01} {steps 90} {periods 1024}} {
    set top serapha3_range_tb
    set options [parameter_options $top $params]
    lappend options -P$top.seed=$seed -P$top.step=[format %.17g $step] \
        -P$top.steps=$steps -P$top.periods=$periods
    file delete [file join $folder range.txt]
    simulate $folder $top serapha3_range_tb $options
    return [read_range [file join $folder range.txt]]
}

# Periods from the input's step back to level until the loop runs as it
# does at that level: the first period from which each state stays within
# a tenth above the largest size that it takes over the second half of the
# record after the step. The tenth keeps a rare peak of the settled loop
# from counting as overload. That half must hold no clipped phase and a bit mean within
# tolerance of the level, or the loop has not recovered at all. rows are
# d x1 x2 x3 clipped, one a period.
proc model_run3::recovery {rows step level {tolerance 0.01}} {
    set count [llength $rows]
    if {![string is integer -strict $step] || $step < 0 || $count - $step < 64} {
        error "a step at period $step leaves too short a record of $count periods"
    }
    set half [expr {$step + ($count - $step) / 2}]
    set tail [lrange $rows $half end]
    set sum 0
    set envelope {0.0 0.0 0.0}
    foreach row $tail {
        lassign $row d x1 x2 x3
        incr sum $d
        set envelope [lmap size $envelope x [list $x1 $x2 $x3] {expr {max($size, abs($x))}}]
    }
    set envelope [lmap size $envelope {expr {1.1 * $size}}]
    set mean [expr {double($sum) / [llength $tail]}]
    if {[lindex $tail end 4] != [lindex $rows $half 4]} {
        error "the loop still clips [expr {$count - $half}] periods after the step"
    }
    if {abs($mean - $level) > $tolerance} {
        error "the loop converts $level as [format %.4f $mean] [expr {$count - $half}] periods after the step"
    }
    set recovered $half
    for {set n [expr {$half - 1}]} {$n >= $step} {incr n -1} {
        lassign [lindex $rows $n] d x1 x2 x3
        set inside 1
        foreach size $envelope x [list $x1 $x2 $x3] {
            if {abs($x) > $size} {
                set inside 0
            }
        }
        if {!$inside} {
            break
        }
        set recovered $n
    }
    return [expr {$recovered - $step}]
}

# The model stepped over a transistor record (model/serapha3_step_tb.sv).
# rows are d x1 x2 x3 u a period, in units of the reference. With step,
# every period from 1 on starts from the record's previous period and bit.
# Otherwise the model takes period 0 from the record and runs free on its
# own decisions. Returns one row of d x1 x2 x3 y a period: the bit that the
# period ran with, the model's states and its decision on x3.
proc model_run3::steps {folder params rows step} {
    if {[llength $rows] < 2} {
        error "a record of [llength $rows] periods is too short to step"
    }
    set lines {}
    foreach row $rows {
        if {[llength $row] < 5} {
            error "record row '$row' is not d x1 x2 x3 u"
        }
        lassign $row d x1 x2 x3 u
        if {$d ne "1" && $d ne "-1"} {
            error "record row '$row' has no bit of +-1"
        }
        foreach value [list $x1 $x2 $x3 $u] {
            if {![string is double -strict $value] || [catch {expr {abs($value) < 1e3}} sane] || !$sane} {
                error "record row '$row' holds no state"
            }
        }
        lappend lines [format "%d %.17g %.17g %.17g %.17g" $d $x1 $x2 $x3 $u]
    }
    file mkdir $folder
    set channel [open [file join $folder given.txt] w]
    puts $channel [join $lines "\n"]
    close $channel

    set top serapha3_step_tb
    set options [parameter_options $top $params]
    lappend options -P$top.periods=[llength $rows] -P$top.step=[expr {$step ? 1 : 0}]
    file delete [file join $folder steps.txt]
    simulate $folder $top serapha3_step_tb $options
    return [model_run::read_rows [file join $folder steps.txt] "stepped model table" {n d x1 x2 x3 y} [llength $rows]]
}
