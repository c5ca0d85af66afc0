# =============================================================================
# hold_test.tcl   Tests of the hand-over and ring state measurements
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches slice_codes.tcl]

# =============================================================================
# Matching and signals
# =============================================================================

source [file join $here approx.tcl]

# Counter's clock phase over 0 to 12 ns in 2 ps steps, a sine of 2 ns period
# that crosses zero rising at 1, 3, 5 ... ns and falling at 2, 4, 6 ... ns
proc clock_phase {} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend times $t
        lappend values [expr {0.5 * sin($pi * ($t - 1e-9) / 1e-9)}]
    }
    list $times $values
}

# Bit-1 waveform of one counter, between +0.6 and -0.6, that starts a 40 ps
# ramp to its other level delay after each listed crossing. It leaves 90%
# of its old level 2 ps into the ramp.
proc counter_bit {times crossings delay} {
    set values {}
    foreach t $times {
        set level 0.6
        foreach crossing $crossings {
            set start [expr {$crossing + $delay}]
            if {$t >= $start + 40e-12} {
                set level [expr {-$level}]
            } elseif {$t > $start} {
                set level [expr {$level * (1.0 - 2.0 * ($t - $start) / 40e-12)}]
                break
            } else {
                break
            }
        }
        lappend values $level
    }
    return $values
}

set rises {1e-9 3e-9 5e-9 7e-9 9e-9 11e-9}
set falls {2e-9 4e-9 6e-9 8e-9 10e-9}
lassign [clock_phase] times clock

# A toggles after rising crossings and B after falling ones, the given delay
# later; swapped puts each on the other kind.
proc counters {delay {swapped 0}} {
    global times rises falls
    if {$swapped} {
        list [counter_bit $times $falls $delay] [counter_bit $times $rises $delay]
    } else {
        list [counter_bit $times $rises $delay] [counter_bit $times $falls $delay]
    }
}

# Hold of each entry in picoseconds, empty for new readings
proc holds {entries} {
    lmap entry $entries {
        set hold [lindex $entry 4]
        expr {$hold eq {} ? {} : $hold * 1e12}
    }
}

# =============================================================================
# handover
# =============================================================================

# Instants 60 ps before the rising crossing at 5 ns and 40 ps before the
# falling one at 6 ns read the old level; 20 ps before 7 ns reads the new.
set instants {4.94e-9 5.96e-9 6.98e-9}
set levels   {0 1 1}

test handover-1 {edges, kinds, offsets and readings} -body {
    lassign [counters 300e-12] bit_a bit_b
    lmap entry [measure::handover $times $clock $bit_a $bit_b $instants $levels] {
        list [format %.3f [expr {[lindex $entry 0] * 1e9}]] [lindex $entry 1] \
            [format %.1f [expr {[lindex $entry 2] * 1e12}]] [lindex $entry 3]
    }
} -result {{5.000 rise -60.0 old} {6.000 fall -40.0 old} {7.000 rise -20.0 new}}

test handover-2 {counter late by 300 ps} -match approx -body {
    lassign [counters 300e-12] bit_a bit_b
    set entries [measure::handover $times $clock $bit_a $bit_b $instants $levels]
    lrange [holds $entries] 0 1
} -result {{362.0 0.5} {342.0 0.5}}

test handover-3 {a new reading has no hold} -body {
    lassign [counters 300e-12] bit_a bit_b
    lindex [measure::handover $times $clock $bit_a $bit_b $instants $levels] 2 4
} -result {}

# The counter moves 30 ps before the crossing, 10 ps before the instant.
test handover-4 {counter early, negative hold} -match approx -body {
    lassign [counters -30e-12] bit_a bit_b
    holds [measure::handover $times $clock $bit_a $bit_b {4.98e-9 5.98e-9} {0 1}]
} -result {{-8.0 0.5} {-8.0 0.5}}

# A toggles after the falling crossing at 4 ns and B after the rising one
# at 5 ns, so each has moved before the sample that selects it.
test handover-5 {edges swapped} -match approx -body {
    lassign [counters 300e-12 1] bit_a bit_b
    lrange [holds [measure::handover $times $clock $bit_a $bit_b $instants $levels]] 0 1
} -result {{-638.0 0.5} {-658.0 0.5}}

# A late counter read on the wrong edge of its pair would look held, so the
# two counters must not be interchangeable.
test handover-6 {counters passed in the wrong order} -match approx -body {
    lassign [counters 300e-12] bit_a bit_b
    lrange [holds [measure::handover $times $clock $bit_b $bit_a $instants $levels]] 0 1
} -result {{-638.0 0.5} {-658.0 0.5}}

test handover-7 {instant nearer the later crossing belongs to it} -body {
    lassign [counters 300e-12] bit_a bit_b
    lassign [lindex [measure::handover $times $clock $bit_a $bit_b {5.6e-9} {1}] 0] edge kind
    list [format %.3f [expr {$edge * 1e9}]] $kind
} -result {6.000 fall}

test handover-8 {old reading at the first crossing} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock $bit_a $bit_b {0.95e-9} {0}
} -result {*no crossing before the rise crossing at 1.000 ns*}

test handover-9 {counter that never leaves its level} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock [lrepeat [llength $times] 0.6] $bit_b {4.94e-9} {0}
} -result {*counter A never leaves its level*}

test handover-10 {level other than 0 or 1} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock $bit_a $bit_b {4.94e-9} {0.5}
} -result {*neither 0 nor 1*}

test handover-11 {fewer levels than instants} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock $bit_a $bit_b $instants {0 1}
} -result {*3 instants against 2 levels*}

test handover-12 {clock phase that never crosses} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times [lrepeat [llength $times] 0.3] $bit_a $bit_b {4.94e-9} {0}
} -result {*0 rising and 0 falling crossings*}

test handover-13 {instant beyond the record} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock $bit_a $bit_b {13e-9} {0}
} -result {*leaves the record*}

test handover-14 {garbled bit} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock [lreplace $bit_a 10 10 x] $bit_b {4.94e-9} {0}
} -result {*not a number*}

test handover-15 {no instants} -returnCodes error -match glob -body {
    lassign [counters 300e-12] bit_a bit_b
    measure::handover $times $clock $bit_a $bit_b {} {}
} -result {*0 values, at least 1 needed*}

# =============================================================================
# flip
# =============================================================================

# Rising edges read old at -70 and -50 ps and new at -30 and -20 ps, so the
# flip lies midway between -50 and -30 ps; falling edges only read new.
set entries {
    {5e-9 rise -70e-12 old 1e-10} {6e-9 fall -60e-12 new {}}
    {7e-9 rise -30e-12 new {}}    {8e-9 fall -20e-12 new {}}
    {9e-9 rise -50e-12 old 1e-10} {11e-9 rise -20e-12 new {}}
}

test flip-1 {midway between the latest old and the earliest new} -match approx -body {
    expr {[measure::flip $entries rise] * 1e12}
} -result {-40.0 1e-6}

test flip-2 {same entries in the other order} -match approx -body {
    expr {[measure::flip [lreverse $entries] rise] * 1e12}
} -result {-40.0 1e-6}

test flip-3 {a kind read on one side only has no flip} -body {
    measure::flip $entries fall
} -result {}

test flip-4 {entries of the other kind are left out} -match approx -body {
    set falling [lmap entry $entries {
        lassign $entry edge kind offset read hold
        list $edge fall [expr {$offset - 100e-12}] $read $hold
    }]
    expr {[measure::flip [concat $entries $falling] rise] * 1e12}
} -result {-40.0 1e-6}

test flip-5 {reading neither old nor new} -returnCodes error -match glob -body {
    measure::flip {{5e-9 rise -70e-12 late {}}} rise
} -result {*neither old nor new*}

test flip-6 {entry with a field missing} -returnCodes error -match glob -body {
    measure::flip {{5e-9 rise -70e-12 old}} rise
} -result {*is not {edge kind offset read hold}*}

test flip-7 {kind other than rise or fall} -returnCodes error -match glob -body {
    measure::flip $entries both
} -result {*kind must be rise or fall*}

# =============================================================================
# slice_ring_state
# =============================================================================

# Table of an eight-stage ring whose phase k falls through zero where its
# own phase, running at 1 ns a period, passes k/16. It stands still until
# begin, runs cycles periods and stands still again; order lists the
# phases' places in the ring.
proc ring_table {cycles {order {0 1 2 3 4 5 6 7}} {begin 0.0}} {
    set pi [expr {acos(-1.0)}]
    set table [dict create time {}]
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 10e-12}]
        set theta [expr {0.3 + min(max($t - $begin, 0.0) / 1e-9, double($cycles))}]
        dict lappend table time $t
        foreach k {0 1 2 3 4 5 6 7} place $order {
            set d [expr {-sin(2.0 * $pi * ($theta - $place / 16.0))}]
            dict lappend table v(xs.p$k) [expr {0.6 + 0.3 * $d}]
            dict lappend table v(xs.n$k) [expr {0.6 - 0.3 * $d}]
        }
    }
    return $table
}

test slice_ring_state-1 {ring running in order} -body {
    slice_ring_state [ring_table 12] 1e-9 11e-9 2
} -result runs

test slice_ring_state-2 {ring standing still over the window} -body {
    slice_ring_state [ring_table 3] 5e-9 11e-9 2
} -result stopped

test slice_ring_state-3 {phases 3 and 4 swapped} -body {
    slice_ring_state [ring_table 12 {0 1 2 4 3 5 6 7}] 1e-9 11e-9 2
} -result disordered

test slice_ring_state-4 {ring that stops inside the window} -body {
    slice_ring_state [ring_table 6] 1e-9 11e-9 2
} -result disordered

test slice_ring_state-5 {ring that starts late in the window} -body {
    slice_ring_state [ring_table 12 {0 1 2 3 4 5 6 7} 9.5e-9] 5e-9 11e-9 2
} -result disordered

test slice_ring_state-6 {window beyond the record} -returnCodes error -match glob -body {
    slice_ring_state [ring_table 12] 1e-9 20e-9 2
} -result {*leaves the record*}

test slice_ring_state-7 {missing phase} -returnCodes error -match glob -body {
    slice_ring_state [dict remove [ring_table 12] v(xs.n5)] 1e-9 11e-9 2
} -result {*no column v(xs.n5)*}

# =============================================================================
# Summary
# =============================================================================

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "hold: $passed passed, $failed failed"
exit [expr {$failed > 0}]
