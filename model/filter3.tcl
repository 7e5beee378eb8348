# Serapha3's loop filter against L3(z), from its response to a bit sequence,
# on the order-free procedures of Serapha's check (model/filter.tcl)

source [file join [file dirname [info script]] filter.tcl]

namespace eval model_filter3 {
    variable root $model_filter::root
    # L3(z) = z^-1 (0.5 - 0.921875 z^-1 + 0.4375 z^-2) / (1 - z^-1)^3
    variable numerator {0.5 -0.921875 0.4375}
    # the paper's phase order
    variable paper {0.578125 -1.0625 0.5}
}

# Reads n y_a y_b x3_a x3_b rows, as model/serapha3_filter_tb.sv writes them.
proc model_filter3::read_response {path} {
    model_filter::read_response $path x3 24
}

# Impulse response of -N(z) z^-1 / (1 - z^-1)^3 at lags 0 to count - 1
proc model_filter3::impulse {numerator count} {
    if {[llength $numerator] != 3} {
        error "a third-order numerator has three coefficients, not '$numerator'"
    }
    model_filter::impulse $numerator $count
}

# Largest difference between the model and x3 = -L3(z) y, where y[n] is the
# decision taken on x3[n]: the impulse response at the flipped decision and
# x3_a against the recursion
#   x3[n] = 3 x3[n-1] - 3 x3[n-2] + x3[n-3] - c0 y[n-1] - c1 y[n-2] - c2 y[n-3]
# driven by y_a, from the model's own first three periods after reset, which
# hold the decision taken in reset.
proc model_filter3::worst_error {rows {numerator {}}} {
    if {$numerator eq {}} {
        set numerator $model_filter3::numerator
    }
    if {[llength $numerator] != 3} {
        error "a third-order numerator has three coefficients, not '$numerator'"
    }
    model_filter::worst_error $rows $numerator
}

# Runs model/serapha3_filter_tb.sv on the given model source in folder and
# returns its rows.
proc model_filter3::simulate {folder {source {}}} {
    variable root
    if {$source eq {}} {
        set source [file join $root model serapha3.sv]
    }
    model_filter::simulate $folder $source serapha3_filter_tb.sv x3 24
}
