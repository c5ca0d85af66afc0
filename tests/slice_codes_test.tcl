# =============================================================================
# slice_codes_test.tcl   Tests of the slice benches' code selection
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches slice_codes.tcl]

# Table of a readout whose code in the period after rising edge m is
# 10 + m, valid from edge first on. Edges at 4 + 8 m ns, 0.1 ns points.
proc readout_table {edges {unknown -1} {first 3}} {
    set table [dict create time {} v(clk) {} v(valid) {}]
    foreach b {7 6 5 4 3 2 1 0} {
        dict set table v(c$b) {}
    }
    for {set i 0} {$i <= 80 * $edges + 80} {incr i} {
        set t [expr {$i * 0.1e-9}]
        dict lappend table time $t
        set phase [expr {fmod($t + 4e-9, 8e-9)}]
        dict lappend table v(clk) [expr {$phase < 4e-9 ? 1.2 : 0.0}]
        set m [expr {int(floor(($t - 5e-9) / 8e-9))}]
        dict lappend table v(valid) [expr {$m >= $first ? 1.0 : 0.0}]
        set code [expr {$m < 0 ? 0 : 10 + $m}]
        foreach b {7 6 5 4 3 2 1 0} {
            set level [expr {($code >> $b) & 1 ? 1.0 : 0.0}]
            if {$m == $unknown} {
                set level 0.5
            }
            dict lappend table v(c$b) $level
        }
    }
    return $table
}

test slice_codes-1 {codes whose two samples fall in the window} -body {
    lassign [slice_codes [readout_table 12] 1.2 19e-9 61e-9] codes instants
    set codes
} -result {15 16 17 18 19}

# The crossings of the sampled square clock land within 0.1 ns of the edges.
test slice_codes-2 {sample instants of each code} -body {
    lassign [slice_codes [readout_table 12] 1.2 19e-9 61e-9] codes instants
    lmap pair $instants {lmap t $pair {format %.0f [expr {$t * 1e9}]}}
} -result {{20 28} {28 36} {36 44} {44 52} {52 60}}

test slice_codes-3 {unknown bit inside the window} -returnCodes error -match glob -body {
    slice_codes [readout_table 12 7] 1.2 19e-9 61e-9
} -result {*unknown code bit while valid*}

test slice_codes-4 {code not yet valid inside the window} -returnCodes error -match glob -body {
    slice_codes [readout_table 12 -1 6] 1.2 19e-9 61e-9
} -result {*is not valid}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "slice_codes: $passed passed, $failed failed"
exit [expr {$failed > 0}]
