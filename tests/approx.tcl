# =============================================================================
# approx.tcl   Match of numbers within a tolerance, for tcltest
# =============================================================================

# Expected value and tolerance, or a list of such pairs
proc approx {expected actual} {
    if {[llength $expected] == 2 && [llength [lindex $expected 0]] == 1} {
        set expected [list $expected]
    }
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pair $expected value $actual {
        lassign $pair target tolerance
        if {![string is double -strict $value]
            || abs($value - $target) > $tolerance} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch approx approx
