# Shared frame of the benches' post-processing scripts

namespace eval post {}

# The table to read: the one argument, or the file default in the run folder
# that signoff names in SIGNOFF_DIR.
proc post::table_path {argv default} {
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) $default]
    }
    error "usage: [file tail $::argv0] TABLE"
}

# Prints each figure as name = value.
proc post::print {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Runs script in the caller's scope, and on any error prints it and exits 1,
# so that signoff sees a failed run and never a partial one.
proc post::guard {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
