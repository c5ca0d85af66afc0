# =============================================================================
# flow_test.tcl   Tests of the flow bench's report reading
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here   [file dirname [file normalize [info script]]]
set reader [file join $here .. benches flow.tcl]
set cases  [file join $here cases flow]
set work   [file join $here .. build tests flow]

# A case is the clean folder with the case's own files laid over it and the
# paths in its file "removed" deleted. Returns the reader's exit status and a
# dict of the figures it printed.
proc read_case {name} {
    global reader cases work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $cases clean] $folder

    set overlay [file join $cases $name]
    if {$name ne "clean"} {
        foreach file [overlay_files $overlay] {
            set target [file join $folder $file]
            file mkdir [file dirname $target]
            file copy -force [file join $overlay $file] $target
        }
        set removed [file join $overlay removed]
        if {[file exists $removed]} {
            set channel [open $removed r]
            foreach path [split [string trim [read $channel]] \n] {
                file delete [file join $folder $path]
            }
            close $channel
        }
    }

    set status [catch {exec [info nameofexecutable] $reader $folder 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    list $code $figures
}

proc overlay_files {folder {prefix {}}} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        set name [file join {*}$prefix [file tail $path]]
        if {[file isdirectory $path]} {
            lappend found {*}[overlay_files $path [concat $prefix [file tail $path]]]
        } elseif {$name ne "removed"} {
            lappend found $name
        }
    }
    return $found
}

# Figures of a case, missing ones as "-"
proc figures {name args} {
    lassign [read_case $name] code figures
    set values [list $code]
    foreach key $args {
        if {[dict exists $figures $key]} {
            lappend values [dict get $figures $key]
        } else {
            lappend values -
        }
    }
    return $values
}

set all {setup_slack_ns hold_slack_ns violations period_ns derate_pct area_um2 cell_area_um2 power_slow_mw power_fast_mw power_mw}

# =============================================================================
# Known answer
# =============================================================================

test flow-1 {clean run} -body {
    figures clean {*}$all
} -result {0 4.9125 0.0712 0 8.0000 5.00 12900.5 3110.1 0.2410 0.3670 0.3670}

# =============================================================================
# Faults that the figures must show
# =============================================================================

test flow-2 {negative setup slack} -body {
    figures negative_setup setup_slack_ns hold_slack_ns
} -result {0 -0.1342 0.0712}

test flow-3 {negative hold slack} -body {
    figures negative_hold setup_slack_ns hold_slack_ns
} -result {0 4.9125 -0.0214}

test flow-4 {three routing violations, counted and listed} -body {
    figures drc_count violations
} -result {0 3}

test flow-5 {a DRC report listing a violation that the metrics do not count} -body {
    figures drc_report_only violations
} -result {0 1}

test flow-6 {two nets over the antenna ratio} -body {
    figures antenna violations
} -result {0 2}

test flow-7 {a 10 ns clock} -body {
    figures slow_clock period_ns
} -result {0 10.0000}

test flow-8 {an early derate of 2%} -body {
    figures small_derate derate_pct
} -result {0 2.00}

# =============================================================================
# Reports missing or unreadable
# =============================================================================

test flow-9 {no DRC report, so the router's check did not run} -body {
    figures missing_drc_report violations setup_slack_ns
} -result {1 - 4.9125}

test flow-10 {no antenna report} -body {
    figures missing_antenna_report violations
} -result {1 -}

test flow-11 {no route log} -body {
    figures missing_route_log violations
} -result {1 -}

test flow-12 {no final report, so the flow did not finish} -body {
    figures missing_final_report setup_slack_ns hold_slack_ns violations area_um2 period_ns
} -result {1 - - - - 8.0000}

test flow-13 {a final report with a broken line} -body {
    figures garbled_report setup_slack_ns hold_slack_ns area_um2
} -result {1 - - -}

test flow-14 {a final report cut short} -body {
    figures truncated_report setup_slack_ns hold_slack_ns
} -result {1 - -}

test flow-15 {a slack that is not a number} -body {
    figures garbled_slack setup_slack_ns hold_slack_ns
} -result {1 - 0.0712}

test flow-16 {a setup slack given twice with different values} -body {
    figures duplicate_slack setup_slack_ns hold_slack_ns
} -result {1 - 0.0712}

test flow-17 {a setup slack of 1e30, with no path timed} -body {
    figures untimed setup_slack_ns
} -result {1 -}

test flow-18 {an antenna report that the metrics contradict} -body {
    figures antenna_report_only violations
} -result {1 -}

test flow-19 {a final SDC with no derate} -body {
    figures no_derate derate_pct period_ns
} -result {1 - 8.0000}

test flow-20 {a derate on cells only} -body {
    figures cell_derate derate_pct
} -result {1 -}

test flow-21 {two clocks in the final SDC} -body {
    figures two_clocks period_ns
} -result {1 -}

test flow-22 {no power at the fast corner} -body {
    figures no_power power_slow_mw power_fast_mw power_mw
} -result {1 0.2410 - -}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
