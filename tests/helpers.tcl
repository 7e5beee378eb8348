# Shared helpers of the measurement tests

::tcltest::configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] serapha_tests_[pid]]
file mkdir [::tcltest::temporaryDirectory]

proc write_case {text} {
    variable case_count
    if {![info exists case_count]} {
        set case_count 0
    }
    incr case_count
    return [::tcltest::makeFile $text "case_$case_count.txt"]
}
