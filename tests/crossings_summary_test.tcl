# =============================================================================
# crossings_summary_test.tcl   Tests of the crossing summary's verdicts
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here    [file dirname [file normalize [info script]]]
set summary [file join $here .. signoff crossings summary.tcl]
set cases   [file join $here cases crossings]
set rows    [file join $cases rows.toml]

# Runs the summary on one folder of logs and returns its exit status and a
# dict from "run figure" to {value status}.
proc summarise {folder runs {skipped {}}} {
    global summary rows cases
    set status [catch {
        exec [info nameofexecutable] $summary $rows [file join $cases $folder] $runs $skipped
    } output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
    } else {
        set code 0
    }
    set table {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S*)\s+(<= \S+|>= \S+|-)\s+(met|missed|shown|no figure|not run)} \
                 $line -> run figure value limit verdict]} {
            dict set table "$run $figure" [list $value $verdict]
        }
    }
    list $code $table
}

# =============================================================================
# Known answers
# =============================================================================

test good-runs {every figure inside its row passes} -body {
    lassign [summarise good {settle.cold tune.hot tune.cold mc.fast}] code table
    list $code [dict get $table "settle.cold fraction"] [dict get $table "tune.hot range_mhz"] \
        [dict get $table "mc.fast handover_reads"] [dict get $table "mc.fast decision_errors"]
} -result {0 {0.3387 met} {512.02 met} {2 met} {0 met}}

test other-corner-shown {a range under 500 MHz at a corner the row does not name passes} -body {
    lassign [summarise good {tune.cold}] code table
    list $code [dict get $table "tune.cold range_mhz"] [dict get $table "tune.cold fmax_ghz"]
} -result {0 {420.5 shown} {0.9534 met}}

# =============================================================================
# Faults
# =============================================================================

test late-settle {a fraction of 0.41 T misses the 0.40 row} -body {
    lassign [summarise bad {settle.hot}] code table
    list $code [dict get $table "settle.hot fraction"] [dict get $table "settle.hot counter_lock_periods"]
} -result {1 {0.41 missed} {2.4 missed}}

test worst-of-range {a range is judged by its worst end for a maximum and for a minimum} -body {
    lassign [summarise bad {mc.fast}] code table
    list $code [dict get $table "mc.fast decision_errors"] [dict get $table "mc.fast handover_reads"]
} -result {1 {1 missed} {0 missed}}

test garbled-figure {a figure that is not a number, or is missing, gives no figure} -body {
    lassign [summarise bad {tune.cold}] code table
    list $code [dict get $table "tune.cold range_mhz"] [dict get $table "tune.cold fmax_ghz"] \
        [dict get $table "tune.cold fneg_ghz"]
} -result {1 {692.31 shown} {{} {no figure}} {{} {no figure}}}

test failed-run {a run that signoff refused gives no figure} -body {
    lassign [summarise bad {tune.hot}] code table
    list $code [dict get $table "tune.hot range_mhz"]
} -result {1 {{} {no figure}}}

test missing-log {a run with no log gives no figure} -body {
    lassign [summarise bad {settle.cold}] code table
    list $code [dict get $table "settle.cold fraction"]
} -result {1 {{} {no figure}}}

test skipped-run {a run left out fails the table} -body {
    lassign [summarise good {settle.cold mc.fast} {mc.fast}] code table
    list $code [dict get $table "settle.cold fraction"] [dict get $table "mc.fast decision_errors"]
} -result {1 {0.3387 met} {{} {not run}}}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
