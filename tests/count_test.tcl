# =============================================================================
# count_test.tcl   Tests of the counter core's count measurement
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches count.tcl]

# =============================================================================
# Gate-level counter
# =============================================================================

# Double counter of gated latches on a sine phase of period 1 ns, 200 points a
# period. A latch is transparent while its enable is high: A1 on the phase,
# B1 on its inverse, An on B(n-1) and Bn on its inverse. A takes the inverse
# of B, B copies A. Outputs move delay ns after each crossing. Faults:
#   stuck N       bit N of A held low
#   skip K        A1 keeps its value at rising crossing K
#   swap N        qa and qab of bit N exchanged
proc counter {periods {delay 0.1} {faults {}}} {
    set a {0 0 0 0}
    set b {0 0 0 0}
    set times {}
    set phase {}
    set events {}
    for {set half 0} {$half < 2 * $periods} {incr half} {
        set high [expr {$half % 2 == 0}]
        for {set pass 0} {$pass < 8} {incr pass} {
            foreach n {0 1 2 3} {
                set enable_a [expr {$n == 0 ? $high : [lindex $b $n-1]}]
                set enable_b [expr {$n == 0 ? !$high : ![lindex $b $n-1]}]
                if {$enable_a} {
                    if {!($n == 0 && [dict exists $faults skip]
                          && $half == 2 * [dict get $faults skip])} {
                        lset a $n [expr {![lindex $b $n]}]
                    }
                }
                if {[dict exists $faults stuck] && $n == [dict get $faults stuck] - 1} {
                    lset a $n 0
                }
                if {$enable_b} {
                    lset b $n [lindex $a $n]
                }
            }
        }
        lappend events [list [expr {($half * 0.5 + $delay) * 1e-9}] $a $b]
    }

    set bits_a {{} {} {} {}}
    set bits_b {{} {} {} {}}
    set event 0
    set state_a {0 0 0 0}
    set state_b {0 0 0 0}
    set steps [expr {200 * $periods}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend times $t
        lappend phase [expr {sin(2 * acos(-1) * $t / 1e-9)}]
        while {$event < [llength $events] && [lindex $events $event 0] <= $t} {
            set state_a [lindex $events $event 1]
            set state_b [lindex $events $event 2]
            incr event
        }
        foreach n {0 1 2 3} {
            set sign_a [expr {[lindex $state_a $n] ? 1.0 : -1.0}]
            if {[dict exists $faults swap] && $n == [dict get $faults swap] - 1} {
                set sign_a [expr {-$sign_a}]
            }
            lset bits_a $n [linsert [lindex $bits_a $n] end $sign_a]
            lset bits_b $n [linsert [lindex $bits_b $n] end \
                                [expr {[lindex $state_b $n] ? 1.0 : -1.0}]]
        }
    }
    return [list $times $phase $bits_a $bits_b]
}

proc errors {periods args} {
    lassign [counter $periods {*}$args] times phase bits_a bits_b
    count::errors $times $phase $bits_a $bits_b 4e-9 60
}

# =============================================================================
# Tests
# =============================================================================

test clean {a counter in step reads no error} -body {
    errors 36
} -result {0 63}

test late_margin {outputs late by 0.4 of a half period still read in step} -body {
    errors 36 0.2
} -result {0 63}

test stuck {a stuck bit 3 of A is caught} -body {
    lindex [errors 36 0.1 {stuck 3}] 0
} -match regexp -result {^[1-9][0-9]*$}

test skip {a skipped toggle of bit 1 is caught} -body {
    lindex [errors 36 0.1 {skip 20}] 0
} -match regexp -result {^[1-9][0-9]*$}

test swap {bit 2 read with its outputs exchanged is caught} -body {
    lindex [errors 36 0.1 {swap 2}] 0
} -match regexp -result {^[1-9][0-9]*$}

test short {a record of fewer crossings than asked gives no figure} -body {
    errors 30
} -result {}

test dead_drive {a phase that never toggles gives no figure} -body {
    lassign [counter 36] times phase bits_a bits_b
    set flat [lmap value $phase {expr {-0.5}}]
    count::errors $times $flat $bits_a $bits_b 4e-9 60
} -result {}

test garbled {a bit series of the wrong length fails} -body {
    lassign [counter 36] times phase bits_a bits_b
    lset bits_a 2 [lrange [lindex $bits_a 2] 0 end-10]
    count::errors $times $phase $bits_a $bits_b 4e-9 60
} -returnCodes error -match glob -result {*}

test text {a word among the values fails} -body {
    lassign [counter 36] times phase bits_a bits_b
    lset bits_b 0 5 high
    count::errors $times $phase $bits_a $bits_b 4e-9 60
} -returnCodes error -match glob -result {*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
