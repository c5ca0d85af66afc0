# =============================================================================
# pair_test.tcl   Tests of the pair bench's measurements and model pair
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model_measure.tcl]
set work [file join $root build pair_test]
file mkdir $work

# =============================================================================
# Made-up rings
# =============================================================================

proc grid {stop step} {
    set times {}
    for {set i 0} {$i * $step <= $stop + 1e-18} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# Stepped input: {v until} pairs, 0.2 ns edges between levels
proc stepped {times levels} {
    lmap t $times {
        set value [lindex $levels 0 0]
        set previous $value
        set from 0.0
        foreach level $levels {
            lassign $level v until
            if {$t < $from} {
                break
            }
            set value [expr {$t < $from + 0.2e-9 && $from > 0
                             ? $previous + ($v - $previous) * ($t - $from) / 0.2e-9 : $v}]
            set previous $v
            set from $until
        }
        set value
    }
}

# Ring position in periods, integrated from f = f0 + slope v in Hz; a ring
# with a stop time holds its position from then on
proc positions {times source f0 slope {stop {}}} {
    set result {}
    set x 0.0
    set t_last 0.0
    foreach t $times v $source {
        if {$stop eq {} || $t < $stop} {
            set x [expr {$x + ($f0 + $slope * $v) * ($t - $t_last)}]
        }
        lappend result $x
        set t_last $t
    }
    return $result
}

# Sixteen phases of a ring at the given positions: edge j of a period where
# the position passes j/16, falling crossings of phases 0..7 first
proc ring_phases {positions {order {0 1 2 3 4 5 6 7}}} {
    set p {}
    set n {}
    foreach k $order {
        set differential [lmap x $positions {
            expr {-0.9 * sin(2.0 * acos(-1) * ($x - $k / 16.0))}
        }]
        lappend p [lmap d $differential {expr {0.6 + $d / 2.0}}]
        lappend n [lmap d $differential {expr {0.6 - $d / 2.0}}]
    }
    list $p $n
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set times  [grid 24e-9 5e-12]
set source [stepped $times {{0.0 8e-9} {0.4 14e-9} {0.8 24e-9}}]

# f = 1.0 GHz - 0.25 GHz/V, so 1.0, 0.9 and 0.8 GHz at the three levels
lassign [ring_phases [positions $times $source 1.0e9 -0.25e9]] running_p running_n
lassign [ring_phases [positions $times $source 1.0e9 -0.25e9 15e-9]] stopped_p stopped_n
lassign [ring_phases [positions $times $source 1.0e9 -0.25e9] {0 1 2 4 3 5 6 7}] swapped_p swapped_n

# =============================================================================
# Curve of a stepped ring
# =============================================================================

test pair-1 {each level's frequency of a running ring within 10 ppm} -body {
    set steps [model::step_curve $times $source $running_p $running_n 3 3e-9 0.5e-9 2]
    lmap step $steps expected {1.0e9 0.9e9 0.8e9} {
        near [expr {[lindex $step 1] / $expected}] 1.0 1e-5
    }
} -result {1 1 1}

test pair-2 {levels and windows of the stepped input} -body {
    set steps [model::step_curve $times $source $running_p $running_n 3 3e-9 0.5e-9 2]
    lmap step $steps {lmap x [list [lindex $step 0] [lindex $step 2]] {format %.3g $x}}
} -result {{0 3e-09} {0.4 8.7e-09} {0.8 1.47e-08}}

test pair-3 {a ring that stops in one slice gives no curve} -returnCodes error -match glob -body {
    model::step_curve $times $source $stopped_p $stopped_n 3 3e-9 0.5e-9 2
} -result {*ring out of fundamental order or stopped*}

test pair-4 {a ring with two phases swapped gives no curve} -returnCodes error -match glob -body {
    model::step_curve $times $source $swapped_p $swapped_n 3 3e-9 0.5e-9 2
} -result {*ring out of fundamental order or stopped*}

test pair-5 {a missing level gives no curve} -returnCodes error -match glob -body {
    model::step_curve $times $source $running_p $running_n 4 3e-9 0.5e-9 2
} -result {*3 input levels, 4 expected*}

test pair-6 {too few whole periods in a window fail} -returnCodes error -match glob -body {
    model::step_curve $times $source $running_p $running_n 3 3e-9 0.5e-9 5
} -result {*whole periods*5 needed*}

# =============================================================================
# Frequency from the sixteen edges
# =============================================================================

# Edges of a ring at f whose edge j lies skew seconds off the even grid
proc edge_list {f count skew} {
    set edges {}
    for {set e 0} {$e < $count} {incr e} {
        set j [expr {$e % 16}]
        lappend edges [list [expr {($e + 0.5) / (16.0 * $f) + ($j == 5 ? $skew : 0.0)}] $j]
    }
    return $edges
}

test pair-7 {uneven edge spacing leaves whole periods exact} -body {
    set f [model::edge_frequency [edge_list 0.8e9 60 20e-12] 0.0 1e-6 2]
    near [expr {$f / 0.8e9}] 1.0 1e-9
} -result 1

test pair-8 {a doubled frequency reads double} -body {
    set low  [model::edge_frequency [edge_list 0.5e9 80 0.0] 0.0 1e-6 2]
    set high [model::edge_frequency [edge_list 1.0e9 80 0.0] 0.0 1e-6 2]
    format %.6f [expr {$high / $low}]
} -result 2.000000

test pair-9 {an edge out of order fails} -returnCodes error -match glob -body {
    set edges [edge_list 0.8e9 60 0.0]
    lset edges 20 1 3
    model::edge_frequency $edges 0.0 1e-6 2
} -result {*edge 3 follows edge 3*}

# =============================================================================
# Correction
# =============================================================================

# Made-up pair transfer vd = P(y) with an offset and a square term. Its
# square term alone leaves a second harmonic of b2 A / (2 b1^2), -60 dBc, in
# an odd correction; the full cubic recovers P.
set amplitude [expr {0.8 * 10 ** (-1 / 20.0)}]
set made_up [list 1e-3 0.01 [expr {2e-3 * 0.01 ** 2 / $amplitude}] -2e-8]
set static_ys [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {-80.0 + 10.0 * $i}}]
set static_vds [lmap y $static_ys {model::evaluate $made_up $y}]

# Code differences of a coherent tone, bin 31 of 16384, through P's inverse
proc tone_differences {coefficients amplitude} {
    lassign $coefficients b0 b1 b2 b3
    set result {}
    for {set i 0} {$i < 16384} {incr i} {
        set x [expr {$amplitude * sin(2.0 * acos(-1) * 31 * $i / 16384.0)}]
        set y [expr {$x / $b1}]
        for {set k 0} {$k < 6} {incr k} {
            set y [expr {$y - ($b0 + $b1 * $y + $b2 * $y ** 2 + $b3 * $y ** 3 - $x)
                         / ($b1 + 2 * $b2 * $y + 3 * $b3 * $y ** 2)}]
        }
        lappend result $y
    }
    return $result
}

proc spectral {name values} {
    set path [file join $::work $name]
    set channel [open $path w]
    foreach value $values {
        puts $channel [format %.12e $value]
    }
    close $channel
    set figures {}
    foreach line [split [exec python3 [file join $::root benches sndr.py] $path --harmonics 3] \n] {
        lassign $line key equals value
        dict set figures $key $value
    }
    return $figures
}

set differences [tone_differences $made_up $amplitude]

test pair-10 {the full cubic recovers a transfer with offset and square} -body {
    lmap c [model::correction $static_ys $static_vds] expected $made_up {
        near [expr {$c / $expected}] 1.0 1e-9
    }
} -result {1 1 1 1}

test pair-11 {the odd fit keeps no constant and no square} -body {
    lassign [model::correction $static_ys $static_vds 1] b0 b1 b2 b3
    list $b0 $b2 [near [expr {$b1 / 0.01}] 1.0 1e-2]
} -result {0.0 0.0 1}

test pair-12 {the full cubic leaves no distortion} -body {
    set figures [spectral full.txt [model::correct [model::correction $static_ys $static_vds] $differences]]
    list [expr {[dict get $figures sndr_db] > 150}] [expr {[dict get $figures hd2_dbc] < -150}] \
         [expr {[dict get $figures hd3_dbc] < -150}]
} -result {1 1 1}

test pair-13 {the odd fit leaves the square term's second harmonic} -body {
    set figures [spectral odd.txt [model::correct [model::correction $static_ys $static_vds 1] $differences]]
    list [near [dict get $figures hd2_dbc] -60.0 0.5] [near [dict get $figures sndr_db] 60.0 0.5]
} -result {1 1}

test pair-14 {the worst residual of the odd fit shows the square term} -body {
    set full [model::correction_residual [model::correction $static_ys $static_vds] $static_ys $static_vds]
    set odd [model::correction_residual [model::correction $static_ys $static_vds 1] $static_ys $static_vds]
    list [expr {$full < 1e-12}] [expr {$odd > 5e-4}]
} -result {1 1}

test pair-15 {differences and inputs of unequal length fail} -returnCodes error -match glob -body {
    model::correction {1 2 3 4 5} {1 2 3 4}
} -result {*5 differences against 4 inputs*}

test pair-16 {four points cannot fix the full cubic} -returnCodes error -match glob -body {
    model::correction {1 2 3 4} {1 2 3 4}
} -result {*4 points cannot fix 4 coefficients*}

test pair-17 {a flat transfer fails} -returnCodes error -match glob -body {
    model::correction {3 3 3 3 3} {1 2 3 4 5}
} -result {*flat*}

test pair-18 {a garbled difference fails the correction} -returnCodes error -match glob -body {
    model::correct {0 1 0 0} {1 2 x 4}
} -result {*not a number*}

# =============================================================================
# Static transfer lines
# =============================================================================

test pair-19 {static transfer lines are parsed, other lines kept} -body {
    model::static_transfer "static -0.800000 80.5\ntone_hz = 1\nstatic 0.800000 -80.25\n" 2
} -result {{-0.800000 0.800000} {80.5 -80.25} {{tone_hz = 1}}}

test pair-20 {a missing point fails} -returnCodes error -match glob -body {
    model::static_transfer "static -0.800000 80.5\n" 2
} -result {*1 points of the static transfer, 2 expected*}

test pair-21 {a garbled point fails} -returnCodes error -match glob -body {
    model::static_transfer "static -0.800000 80.5\nstatic 0.800000 nan\n" 2
} -result {*not a number*}

# =============================================================================
# Decision delays
# =============================================================================

proc toggles {times edges} {
    lmap t $times {
        set level 0
        foreach e $edges {
            if {$t >= $e} {
                set level [expr {1 - $level}]
            }
        }
        expr {1.2 * $level}
    }
}

set delay_times [grid 10e-9 1e-12]
set clock_pin [toggles $delay_times {1e-9 1.5e-9 5e-9 5.5e-9}]
set late  [toggles $delay_times {1.3e-9 5.6e-9}]
set early [toggles $delay_times {1.2e-9 5.2e-9}]

test pair-22 {worst decision delay over all outputs, in either order} -body {
    list [lmap x [model::worst_delay $delay_times $clock_pin 0.6 [list $late $early] 0.6 {{0 10e-9}}] {format %.3g $x}] \
         [lmap x [model::worst_delay $delay_times $clock_pin 0.6 [list $early $late] 0.6 {{0 10e-9}}] {format %.3g $x}]
} -result {{3e-10 4} {3e-10 4}}

test pair-23 {no decision inside the windows fails} -returnCodes error -match glob -body {
    model::worst_delay $delay_times $clock_pin 0.6 [list $late $early] 0.6 {{7e-9 10e-9}}
} -result {*no crossing*}

# =============================================================================
# Model pair with unequal curves
# =============================================================================

# Curves 0.87 and 0.86 GHz at mid-scale, without jitter, so at vd = 0 the
# mean difference is 16 (0.87 - 0.86) GHz x 8 ns = 1.28 codes, its sign set
# by which slice takes which curve. Each slice's mean is known within 1/256
# code.
set model_object [file join $work model_tb]
exec iverilog -g2012 -o $model_object -s model_tb {*}[lsort [glob [file join $root model *.sv]]] \
    [file join $root rtl readout.sv]

proc pair_transfer {positive negative {object {}}} {
    if {$object eq {}} {
        set object $::model_object
    }
    set cases [file join $::root tests cases pair]
    set text [exec vvp -n $object +params_positive=[file join $cases $positive] \
                  +params_negative=[file join $cases $negative] +mode=transfer 2>@1]
    lrange [model::static_transfer $text 17] 0 1
}

# Model testbench built from a copy of model/ with a planted bug applied
proc patched_model {name} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root model] $copy
    if {[catch {exec patch -p1 -s -d $copy < [file join $::root tests cases pair $name.patch]} message]} {
        error "patch $name does not apply: $message"
    }
    set object [file join $copy model_tb]
    exec iverilog -g2012 -o $object -s model_tb {*}[lsort [glob [file join $copy model *.sv]]] \
        [file join $::root rtl readout.sv]
    return $object
}

lassign [pair_transfer fast.params slow.params] transfer_vds forward
lassign [pair_transfer slow.params fast.params] transfer_vds reverse

test pair-24 {offset at zero input in both orders} -body {
    list [near [lindex $forward 8] 1.28 0.01] [near [lindex $reverse 8] -1.28 0.01]
} -result {1 1}

test pair-25 {swapping the slices mirrors the transfer} -body {
    set worst 0.0
    foreach y $forward mirrored [lreverse $reverse] {
        set worst [expr {max($worst, abs($y + $mirrored))}]
    }
    expr {$worst < 0.01}
} -result 1

test pair-26 {offset and square of the correction change sign with the order} -body {
    lassign [model::correction $forward $transfer_vds] b0_forward b1_forward b2_forward
    lassign [model::correction $reverse $transfer_vds] b0_reverse b1_reverse b2_reverse
    list [expr {$b0_forward * $b0_reverse < 0}] [expr {$b2_forward * $b2_reverse < 0}] \
         [near [expr {$b0_forward / -$b0_reverse}] 1.0 0.02] [near [expr {$b1_forward / $b1_reverse}] 1.0 1e-3]
} -result {1 1 1 1}

test pair-27 {a negative slice that reads the positive file shows no offset} -body {
    lassign [pair_transfer fast.params slow.params [patched_model one_file]] vds planted
    near [lindex $planted 8] 1.28 0.01
} -result 0

test pair-28 {a slice without its own file stops the model} -body {
    set cases [file join $root tests cases pair]
    list [catch {exec vvp -n $model_object +params_positive=[file join $cases fast.params] \
                     +mode=transfer 2>@1} output] [string match {*no +params_negative=FILE*} $output]
} -result {1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
