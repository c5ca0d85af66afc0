# =============================================================================
# model_test.tcl   Tests of the model bench's measurements
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model_measure.tcl]

# =============================================================================
# Made-up waveforms
# =============================================================================

proc grid {stop step} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-18} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# Differential phase of a ring at frequency f: amplitude a, sine
proc phase_wave {times f a {offset 0.0}} {
    lmap t $times {expr {$a * sin(2.0 * acos(-1) * ($f * $t - $offset))}}
}

# Digital node that toggles at the given times, 0 to 1.2 V, 10 ps edges
proc toggles {times edges} {
    lmap t $times {
        set level 0
        foreach e $edges {
            if {$t >= $e + 5e-12} {
                set level [expr {1 - $level}]
            } elseif {$t > $e - 5e-12} {
                set level [expr {$level ? 1 - ($t - $e + 5e-12) / 10e-12 : ($t - $e + 5e-12) / 10e-12}]
                break
            }
        }
        expr {1.2 * $level}
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# =============================================================================
# Levels and frequency
# =============================================================================

test model-1 {levels of a stepped source, short stretches left out} -body {
    set times {0 1e-9 2e-9 10e-9 10.2e-9 20e-9 20.2e-9 21e-9 21.2e-9 40e-9}
    set values {0 0 0 0 0.05 0.05 0.3 0.3 0.8 0.8}
    lmap level [model::levels $times $values 5e-9] {
        lmap x $level {format %.3g $x}
    }
} -result {{0 0 1e-08} {0.05 1.02e-08 2e-08} {0.8 2.12e-08 4e-08}}

test model-2 {frequency of a known sine within 10 ppm} -body {
    set times [grid 20e-9 5e-12]
    set f [model::frequency $times [phase_wave $times 0.8337e9 0.9] 3e-9 20e-9 3]
    near [expr {$f / 0.8337e9}] 1.0 1e-5
} -result 1

test model-3 {a doubled frequency reads double} -body {
    set times [grid 20e-9 5e-12]
    set f1 [model::frequency $times [phase_wave $times 0.5e9 0.9] 1e-9 20e-9 3]
    set f2 [model::frequency $times [phase_wave $times 1.0e9 0.9] 1e-9 20e-9 3]
    format %.4f [expr {$f2 / $f1}]
} -result 2.0000

test model-4 {too few cycles in the window fail} -returnCodes error -match glob -body {
    set times [grid 20e-9 5e-12]
    model::frequency $times [phase_wave $times 0.1e9 0.9] 3e-9 20e-9 3
} -result {*whole cycles*}

test model-5 {a stopped ring fails} -returnCodes error -match glob -body {
    set times [grid 20e-9 5e-12]
    model::frequency $times [lmap t $times {expr {0.3}}] 3e-9 20e-9 3
} -result {*0 whole cycles*}

# =============================================================================
# Fits
# =============================================================================

set us [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {($k - 8) / 8.0}}]
set cubic {0.834 -0.317 0.012 -0.004}
set exact [lmap u $us {model::evaluate $cubic $u}]

test model-6 {a cubic is recovered by a third-order fit} -body {
    lmap c [model::fit $us $exact 3] {format %.6f $c}
} -result {0.834000 -0.317000 0.012000 -0.004000}

test model-7 {evaluate takes powers in rising order} -body {
    format %.4f [model::evaluate {1 2 3} 2.0]
} -result 17.0000

test model-8 {the lowest order within the floor is taken} -body {
    lindex [model::choose_order $us $exact 1e-6 8] 0
} -result 3

test model-9 {a quadratic fit of a cubic misses the floor} -body {
    expr {[model::residual $us $exact [model::fit $us $exact 2]] > 1e-4}
} -result 1

test model-10 {scatter above the floor at every order ends at the top order} -body {
    set scattered [lmap f $exact k [lrange {1 -1 1 1 -1 -1 1 -1 1 -1 -1 1 1 -1 1 -1 1} 0 end] {
        expr {$f * (1.0 + 1e-3 * $k)}
    }]
    lindex [model::choose_order $us $scattered 1e-4 6] 0
} -result 6

test model-11 {an order the steps cannot fix fails} -returnCodes error -match glob -body {
    model::fit {0 0.5 1} {1 2 3} 3
} -result {*order*}

test model-12 {inputs and values of different lengths fail} -returnCodes error -match glob -body {
    model::fit {0 0.5 1} {1 2} 1
} -result {*3 inputs against 2 values*}

test model-13 {a garbled value fails} -returnCodes error -match glob -body {
    model::fit {0 0.5 1} {1 nan 3} 1
} -result {*not a number*}

test model-14 {normalised input runs from -1 to 1 over the full scale} -body {
    list [model::normalised 0.0] [model::normalised 0.4] [model::normalised 0.8]
} -result {-1.0 0.0 1.0}

# =============================================================================
# Jitter
# =============================================================================

test model-15 {edge slope of a known sine} -body {
    set times [grid 10e-9 1e-12]
    set slope [model::edge_slope $times [phase_wave $times 1e9 0.9] 1e-9 10e-9]
    near [expr {$slope / (2.0 * acos(-1) * 1e9 * 0.9)}] 1.0 1e-3
} -result 1

test model-16 {period jitter adds sixteen edges as a random walk} -body {
    format %.3e [model::period_jitter 1e-3 1e10 16]
} -result 4.000e-13

test model-17 {zero slope fails} -returnCodes error -match glob -body {
    model::period_jitter 1e-3 0 16
} -result {*slope must be a positive number*}

test model-18 {no crossing fails the slope} -returnCodes error -match glob -body {
    set times [grid 10e-9 1e-12]
    model::edge_slope $times [lmap t $times {expr {0.4}}] 1e-9 10e-9
} -result {*0 crossings*}

# =============================================================================
# Delays and agreement
# =============================================================================

test model-19 {delay from the reference's last crossing} -body {
    set times [grid 10e-9 1e-12]
    set reference [toggles $times {1e-9 3e-9 5e-9 7e-9}]
    set node [toggles $times {1.2e-9 3.3e-9 5.2e-9 7.2e-9}]
    lmap x [model::delays $times $reference 0.6 $node 0.6 {{0 10e-9}}] {format %.3g $x}
} -result {2.25e-10 3e-10 4}

test model-20 {only crossings inside the windows count} -body {
    set times [grid 10e-9 1e-12]
    set reference [toggles $times {1e-9 3e-9 5e-9 7e-9}]
    set node [toggles $times {1.2e-9 3.3e-9 5.2e-9 7.2e-9}]
    lmap x [model::delays $times $reference 0.6 $node 0.6 {{4e-9 10e-9}}] {format %.3g $x}
} -result {2e-10 2e-10 2}

test model-21 {a node that never moves fails} -returnCodes error -match glob -body {
    set times [grid 10e-9 1e-12]
    set reference [toggles $times {1e-9 3e-9}]
    model::delays $times $reference 0.6 [lmap t $times {expr {0.0}}] 0.6 {{0 10e-9}}
} -result {*no crossing*}

test model-22 {worst code error, in either order} -body {
    set transistor {0.10 136.33 0.40 106.17 0.70 75.67}
    set model_a {0.10 137.0 0.40 106.17 0.70 77.0}
    set model_b {0.10 139.0 0.40 106.17 0.70 76.0}
    list [format %.3f [model::code_error_pct $transistor $model_a]] \
         [format %.3f [model::code_error_pct $transistor $model_b]]
} -result {1.758 1.958}

test model-23 {a missing model code fails} -returnCodes error -match glob -body {
    model::code_error_pct {0.10 136.33 0.40 106.17} {0.10 137.0}
} -result {*no model code at 0.40 V*}

test model-24 {a transistor code of zero fails} -returnCodes error -match glob -body {
    model::code_error_pct {0.10 0} {0.10 137.0}
} -result {*positive number*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
