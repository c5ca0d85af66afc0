# =============================================================================
# counter_lock_test.tcl   Tests of the counter lock measurement
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches counter_lock.tcl]

# =============================================================================
# Made-up counter
# =============================================================================

# Phase 0 rises at start + i T and falls half a period later. Each bit of A
# toggles delay after a rising crossing of its enable and each bit of B
# delay after a falling one, from a consistent all-zero start. With late
# set, bit 2 comes up as if it had already counted once, so its first
# toggles are missing. Returns a dict of toggle lists keyed a1..a4, b1..b4,
# and the rising crossings of phase 0 under r.
proc counter_toggles {start period count delay {late 0}} {
    set rises {}
    set falls {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rises [expr {$start + $i * $period}]
        lappend falls [expr {$start + ($i + 0.5) * $period}]
    }
    set toggles [dict create r $rises]
    for {set n 1} {$n <= 4} {incr n} {
        set a [lmap t $rises {expr {$t + $delay}}]
        set b [lmap t $falls {expr {$t + $delay}}]
        if {$late && $n == 2} {
            set a [lrange $a 1 end]
            set b [lrange $b 1 end]
        }
        dict set toggles a$n $a
        dict set toggles b$n $b

        # B rises on its odd toggles from the zero start
        set rises [lmap {up down} $b {set up}]
        set falls [lmap {up down} $b {if {$down eq {}} continue; set down}]
    }
    return $toggles
}

# Differential waveform of +-0.5 V from a level of -0.5 V, a 20 ps ramp
# centred on each toggle
proc bit_wave {times toggles} {
    set toggles [lsort -real $toggles]
    set result {}
    set i 0
    set level -0.5
    foreach t $times {
        set value $level
        foreach toggle [lrange $toggles $i end] {
            if {$t < $toggle - 10e-12} {
                break
            }
            if {$t >= $toggle + 10e-12} {
                set level [expr {-$level}]
                set value $level
                incr i
                continue
            }
            set value [expr {$level * (1.0 - 2.0 * ($t - $toggle + 10e-12) / 20e-12)}]
            break
        }
        lappend result $value
    }
    return $result
}

# Phase 0 as a trapezoid that crosses zero at the given rises and falls
proc phase_wave {times rises period} {
    set falls [lmap t $rises {expr {$t + $period / 2.0}}]
    bit_wave $times [lsort -real [concat $rises $falls]]
}

proc grid {stop step} {
    set times {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# Runs the measurement on toggles, with phase 0 from the r list
proc lock_of {toggles {times {}} {start 0.0}} {
    if {![llength $times]} {
        set times [grid 48e-9 5e-12]
    }
    set enables [list [phase_wave $times [dict get $toggles r] 1.4e-9]]
    set bits_a {}
    set bits_b {}
    foreach n {1 2 3 4} {
        lappend bits_a [bit_wave $times [dict get $toggles a$n]]
        lappend bits_b [bit_wave $times [dict get $toggles b$n]]
    }
    lappend enables {*}[lrange $bits_b 0 2]
    counter_lock $times $enables $bits_a $bits_b $start
}

# A pair of extra toggles, 50 ps apart, in the list of one bit
proc glitch {toggles key at} {
    dict set toggles $key [lsort -real [concat [dict get $toggles $key] $at [expr {$at + 50e-12}]]]
}

proc near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) < 1e-12}
}
tcltest::customMatch near near

set clean [counter_toggles 2e-9 1.4e-9 33 0.3e-9]

# =============================================================================
# Counters that fall into step
# =============================================================================

test counter_lock-1 {a clean counter is in step from the first rise} -match near -body {
    lock_of $clean
} -result 2e-9

# A double toggle of A1 in the interval from the third rise ends at the
# fourth rise, 6.2 ns.
test counter_lock-2 {glitch in bit 1 ends at its interval} -match near -body {
    lock_of [glitch $clean a1 5.3e-9]
} -result 6.2e-9

# Bit 3 of A is enabled by rises of B2 at 4.7, 10.3, 15.9 and 21.5 ns and
# phase 0 rises every 1.4 ns from 2 ns, so each glitch below ends its
# interval at a known rise. Bit 1 late and bit 3 early, then the other way
# round.
test counter_lock-3 {latest of two glitches, bit 1 last} -match near -body {
    lock_of [glitch [glitch $clean a3 7.0e-9] a1 12.5e-9]
} -result 13.2e-9

test counter_lock-4 {latest of two glitches, bit 3 last} -match near -body {
    lock_of [glitch [glitch $clean a1 5.3e-9] a3 17.0e-9]
} -result 21.5e-9

# A glitch on B3 is also a false enable of bit 4. The next interval of A4
# then holds no toggle until B3 rises again at 19.0 ns.
test counter_lock-5 {glitch on an enable} -match near -body {
    lock_of [glitch $clean b3 8.5e-9]
} -result 19.0e-9

# =============================================================================
# Counters that never count in step
# =============================================================================

test counter_lock-6 {bit 3 of B stuck} -returnCodes error -match glob -body {
    set toggles $clean
    dict set toggles b3 {}
    lock_of $toggles
} -result {*no clean interval*}

test counter_lock-7 {B the inverse of A} -returnCodes error -match glob -body {
    set toggles $clean
    dict set toggles b2 [lsort -real [concat 1e-9 [dict get $toggles b2]]]
    lock_of $toggles
} -result {*no clean interval*}

test counter_lock-8 {bit 1 settling between two states forever} -returnCodes error -match glob -body {
    set toggles $clean
    foreach t [dict get $clean r] {
        set toggles [glitch $toggles a1 [expr {$t + 0.6e-9}]]
    }
    lock_of $toggles
} -result {*no clean interval*}

test counter_lock-9 {record too short to show bit 4 count} -returnCodes error -match glob -body {
    lock_of $clean [grid 20e-9 5e-12]
} -result {*bit 4*no clean interval*}

# Power-up disorder before the start is left out, and the check begins at
# the first rise after it (phase 0 rises at 2.0, 3.4 and 4.8 ns).
test counter_lock-13 {disorder before the start is left out} -match near -body {
    set toggles [glitch [glitch $clean a1 2.5e-9] a1 6.5e-9]
    lock_of $toggles {} 3.0e-9
} -result 7.6e-9

test counter_lock-14 {start after the last disorder} -match near -body {
    lock_of [glitch $clean a1 2.5e-9] {} 3.0e-9
} -result 3.4e-9

test counter_lock-15 {start that is not a number} -returnCodes error -match glob -body {
    lock_of $clean {} soon
} -result {*not a number*}

# Bit 2 comes up having counted once, and from a start at 3.5 ns the first
# interval of B2, from the fall of B1 at 4.4 ns, holds no toggle. B2 then
# already equals A2, which is a consistent count and not a fault. Phase 0
# first rises after the start at 4.8 ns.
test counter_lock-16 {B that comes up already following A} -match near -body {
    lock_of [counter_toggles 2e-9 1.4e-9 33 0.3e-9 1] {} 3.5e-9
} -result 4.8e-9

# Without the toggle at 4.7 ns, B2 stays the inverse of A2 for good.
test counter_lock-17 {B2 that misses a copy once A2 has counted} -returnCodes error -match glob -body {
    set toggles $clean
    dict set toggles b2 [lrange [dict get $clean b2] 1 end]
    lock_of $toggles {} 3.5e-9
} -result {*no clean interval*}

# =============================================================================
# Missing or garbled input
# =============================================================================

test counter_lock-10 {three bits where four are needed} -returnCodes error -match glob -body {
    set times [grid 10e-9 5e-12]
    set wave [bit_wave $times {1e-9}]
    counter_lock $times [list $wave $wave $wave $wave] [list $wave $wave $wave] [list $wave $wave $wave $wave] 0.0
} -result {*four needed*}

test counter_lock-11 {ring that never starts} -returnCodes error -match glob -body {
    set times [grid 10e-9 5e-12]
    set flat [lmap t $times {expr {-0.5}}]
    counter_lock $times [list $flat $flat $flat $flat] [list $flat $flat $flat $flat] [list $flat $flat $flat $flat] 0.0
} -result {*never rises*}

test counter_lock-12 {a value that is not a number} -returnCodes error -match glob -body {
    set times [grid 10e-9 5e-12]
    set wave [bit_wave $times {1e-9 2e-9}]
    set bad [lreplace $wave 5 5 nan]
    counter_lock $times [list $bad $wave $wave $wave] [list $wave $wave $wave $wave] [list $wave $wave $wave $wave] 0.0
} -result {*not a number*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
