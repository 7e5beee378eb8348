# Waveform tables from ngspice wrdata, and threshold crossings

namespace eval waveform {}

# Reads a table written with wr_singlescale and wr_vecnames set: a header of
# vector names, then one row a time point. Returns a dict name -> list.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $channel
        error "no vector names in $path"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    while {[gets $channel line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {![llength $values]} {
            continue
        }
        if {[llength $values] != [llength $names]} {
            close $channel
            error "unparsed line in $path: $line"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                close $channel
                error "unparsed value in $path: $line"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    close $channel
    if {$count < 2} {
        error "fewer than two points in $path"
    }
    return $columns
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in the waveform table"
    }
    return [dict get $table $name]
}

# Largest value of a column.
proc waveform::peak {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Times at which values cross level in direction rise or fall, by linear
# interpolation between points.
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$v_prev < $level && $v >= $level}]
        set falling [expr {$v_prev > $level && $v <= $level}]
        if {($direction eq "rise" && $rising) || ($direction eq "fall" && $falling)} {
            lappend result [expr {$t_prev + ($level - $v_prev) * ($t - $t_prev) / ($v - $v_prev)}]
        }
        set t_prev $t
        set v_prev $v
    }
    return $result
}

# Value at time t, by linear interpolation.
proc waveform::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach t_next [lrange $times 1 end] v_next [lrange $values 1 end] {
        if {$t_next >= $t} {
            if {$t_next == $t_prev} {
                return $v_next
            }
            return [expr {$v_prev + ($t - $t_prev) * ($v_next - $v_prev) / ($t_next - $t_prev)}]
        }
        set t_prev $t_next
        set v_prev $v_next
    }
    return $v_prev
}

# First element of a sorted list that is greater than t, or an error.
proc waveform::next_after {events t what} {
    foreach event $events {
        if {$event > $t} {
            return $event
        }
    }
    error "no $what after [format %.4g $t] s"
}
