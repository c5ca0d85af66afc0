# =============================================================================
# measure_test.tcl   Tests of the bench measurements
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]
set cases [file join $here cases]

# =============================================================================
# Matching and signals
# =============================================================================

source [file join $here approx.tcl]

# Ring of eight differential phases, 0.6 V common mode, 0.3 V amplitude.
# The ring's own phase theta advances by one over each entry of periods, and
# phase k crosses zero falling where theta - delay(k) is an integer. A tail
# of dead time holds theta still.
proc ring {periods {delays {}} {dead 0.0} {glitch {}}} {
    set pi [expr {acos(-1.0)}]
    if {![llength $delays]} {
        for {set k 0} {$k < 8} {incr k} {
            lappend delays [expr {$k / 16.0}]
        }
    }
    set step  [expr {[tcl::mathfunc::min {*}$periods] / 64.0}]
    set total [expr {[tcl::mathop::+ {*}$periods] + $dead}]
    set starts {0.0}
    foreach period $periods {
        lappend starts [expr {[lindex $starts end] + $period}]
    }

    set times {}
    set cycle 0
    for {set i 0} {$i * $step <= $total + 1e-18} {incr i} {
        set t [expr {$i * $step}]
        while {$cycle < [llength $periods] && $t >= [lindex $starts $cycle+1]} {
            incr cycle
        }
        if {$cycle < [llength $periods]} {
            set theta [expr {0.3 + $cycle
                             + ($t - [lindex $starts $cycle]) / [lindex $periods $cycle]}]
        } else {
            set theta [expr {0.3 + $cycle}]
        }
        lappend times $t
        for {set k 0} {$k < 8} {incr k} {
            set d [expr {-sin(2.0 * $pi * ($theta - [lindex $delays $k]))}]
            if {[llength $glitch] && $k == [lindex $glitch 0]
                && abs($t - [lindex $glitch 1]) < 1.5 * $step} {
                set d [expr {-$d}]
            }
            lappend positive($k) [expr {0.6 + 0.3 * $d}]
            lappend negative($k) [expr {0.6 - 0.3 * $d}]
        }
    }
    set p [lmap k {0 1 2 3 4 5 6 7} {set positive($k)}]
    set n [lmap k {0 1 2 3 4 5 6 7} {set negative($k)}]
    list $times $p $n
}

# Piecewise-linear wave through the given rising zero crossings, one period
# after each, starting at -1 a quarter period before the first
proc triangle {first periods} {
    set quarter [expr {[lindex $periods 0] / 4.0}]
    set times  [list [expr {$first - $quarter}]]
    set values {-1.0}
    set t $first
    foreach period $periods {
        foreach share {0.0 0.25 0.5 0.75} value {0.0 1.0 0.0 -1.0} {
            lappend times [expr {$t + $share * $period}]
            lappend values $value
        }
        set t [expr {$t + $period}]
    }
    lappend times $t
    lappend values 0.0
    list $times $values
}

# Differential bit that ramps linearly to the next of its levels after each
# listed instant, each ramp with its own length
proc ramps {times starts lengths levels} {
    set values {}
    foreach t $times {
        set level [lindex $levels 0]
        foreach start $starts length $lengths target [lrange $levels 1 end] {
            if {$t >= $start + $length} {
                set level $target
            } elseif {$t > $start} {
                set level [expr {$level + ($target - $level) * ($t - $start) / $length}]
            }
        }
        lappend values $level
    }
    return $values
}

set ideal [ring [lrepeat 12 1e-9]]
set pi_test [expr {acos(-1.0)}]

# =============================================================================
# read_table and column
# =============================================================================

test read_table-1 {ngspice table: names and point count} -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    list [dict keys $table] [llength [dict get $table time]]
} -result {{time v(a) v(b) i(va)} 108}

test read_table-2 {ngspice table: values} -match approx -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    list [lindex [dict get $table v(a)] 1] [lindex [dict get $table i(va)] end]
} -result {{1.00125664 1e-9} {-1.0e-3 1e-12}}

test read_table-3 {missing file} -returnCodes error -match glob -body {
    measure::read_table [file join $cases no_such_table.txt]
} -result {measure::read_table: no readable file *}

foreach {name file message} {
    4  garbled_number.txt      {*"1.2.3" is not a number}
    5  garbled_short_row.txt   {*line 3 has 2 fields for 3 names}
    6  garbled_nan.txt         {*"nan" is not a number}
    7  garbled_header_only.txt {*too few points (0)}
    8  garbled_one_row.txt     {*too few points (1)}
    9  garbled_no_names.txt    {*holds numbers, not names*}
    10 garbled_two_scales.txt  {*has column time twice*}
    11 garbled_empty.txt       {*is empty}
} {
    test read_table-$name "garbled input $file" -returnCodes error -match glob \
        -body [list measure::read_table [file join $cases $file]] -result $message
}

test column-1 {missing column} -returnCodes error -match glob -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    measure::column $table v(c)
} -result {measure::column: no column v(c) among *}

# =============================================================================
# crossings
# =============================================================================

test crossings-1 {ngspice sine at 1 V, falling} -match approx -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    measure::crossings [dict get $table time] [dict get $table v(a)] 1.0 fall
} -result {{0.5e-9 1e-12} {1.5e-9 1e-12}}

# The last point lies exactly at 1 V and counts as above it.
test crossings-2 {ngspice sine at 1 V, rising} -match approx -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    measure::crossings [dict get $table time] [dict get $table v(a)] 1.0 rise
} -result {{1.0e-9 1e-12} {2.0e-9 1e-12}}

test crossings-3 {delayed sine, both directions in time order} -match approx -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    measure::crossings [dict get $table time] [dict get $table v(b)] 0.0 both
} -result {{0.75e-9 1e-12} {1.25e-9 1e-12} {1.75e-9 1e-12}}

test crossings-4 {interpolation between two points} -match approx -body {
    measure::crossings {0 1 2 3} {0.0 1.0 3.0 -1.0} 0.5 both
} -result {{0.5 1e-12} {2.625 1e-12}}

test crossings-5 {no crossing gives an empty list} -body {
    measure::crossings {0 1 2} {0.1 0.2 0.3} 0.5 rise
} -result {}

test crossings-6 {bad direction} -returnCodes error -match glob -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -result {*must be rise, fall or both*}

test crossings-7 {lengths differ} -returnCodes error -match glob -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -result {*2 values against 3 times}

test crossings-8 {garbled value} -returnCodes error -match glob -body {
    measure::crossings {0 1 2} {0 abc 2} 0.5 rise
} -result {*holds a value that is not a number}

test crossings-9 {time runs backwards} -returnCodes error -match glob -body {
    measure::crossings {0 2 1} {0 1 2} 0.5 rise
} -result {*time falls at 1}

# =============================================================================
# ring_check
# =============================================================================

test ring_check-1 {fundamental ring, 1 ns} -match approx -body {
    lassign $ideal times p n
    set result [measure::ring_check $times $p $n 0.0 12e-9 10]
    list [dict get $result cycles] [dict get $result bad_cycles] \
        [dict get $result median_period]
} -result {{11 0} {0 0} {1e-9 1e-13}}

test ring_check-2 {fewer cycles than expected} -body {
    lassign $ideal times p n
    dict get [measure::ring_check $times $p $n 0.0 12e-9 14] bad_cycles
} -result 3

test ring_check-3 {phases 3 and 4 swapped} -body {
    set delays [lmap k {0 1 2 4 3 5 6 7} {expr {$k / 16.0}}]
    lassign [ring [lrepeat 12 1e-9] $delays] times p n
    set result [measure::ring_check $times $p $n 0.0 12e-9 10]
    list [dict get $result cycles] [dict get $result bad_cycles]
} -result {11 11}

test ring_check-4 {ring running backwards} -body {
    set delays [lmap k {0 1 2 3 4 5 6 7} {expr {-$k / 16.0}}]
    lassign [ring [lrepeat 12 1e-9] $delays] times p n
    dict get [measure::ring_check $times $p $n 0.0 12e-9 10] bad_cycles
} -result 11

test ring_check-5 {one period at 1.5 T} -body {
    lassign [ring {1e-9 1e-9 1e-9 1e-9 1e-9 1.5e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9}] \
        times p n
    dict get [measure::ring_check $times $p $n 0.0 12.5e-9 10] bad_cycles
} -result 1

test ring_check-6 {one period at 1.2 T is kept} -body {
    lassign [ring {1e-9 1e-9 1e-9 1e-9 1e-9 1.2e-9 1e-9 1e-9 1e-9 1e-9 1e-9 1e-9}] \
        times p n
    dict get [measure::ring_check $times $p $n 0.0 12.1e-9 10] bad_cycles
} -result 0

test ring_check-7 {ring that never runs} -body {
    lassign [ring {1e-9} {} 10e-9] times p n
    set result [measure::ring_check $times $p $n 2e-9 11e-9 8]
    list [dict get $result cycles] [dict get $result bad_cycles] \
        [dict get $result median_period]
} -result {0 8 {}}

test ring_check-8 {ring that stops after six periods} -body {
    lassign [ring [lrepeat 6 1e-9] {} 6e-9] times p n
    set result [measure::ring_check $times $p $n 0.0 12e-9 10]
    list [dict get $result cycles] [dict get $result bad_cycles]
} -result {5 6}

test ring_check-9 {one extra pair of crossings on phase 5} -body {
    lassign [ring [lrepeat 12 1e-9] {} 0.0 {5 4.1e-9}] times p n
    dict get [measure::ring_check $times $p $n 0.0 12e-9 10] bad_cycles
} -result 1

test ring_check-13 {ring swept from 1 ns to 1.8 ns keeps every cycle} -body {
    set periods {}
    for {set c 0} {$c < 16} {incr c} {
        lappend periods [expr {1e-9 * (1.0 + 0.8 * $c / 15.0)}]
    }
    lassign [ring $periods] times p n
    set result [measure::ring_check $times $p $n 0.0 [lindex $times end] 12]
    list [dict get $result cycles] [dict get $result bad_cycles]
} -result {15 0}

test ring_check-14 {swept ring with one period at 1.5 times its neighbours} -body {
    set periods {}
    for {set c 0} {$c < 16} {incr c} {
        set period [expr {1e-9 * (1.0 + 0.8 * $c / 15.0)}]
        lappend periods [expr {$c == 8 ? 1.5 * $period : $period}]
    }
    lassign [ring $periods] times p n
    dict get [measure::ring_check $times $p $n 0.0 [lindex $times end] 12] bad_cycles
} -result 1

test ring_check-10 {seven phases} -returnCodes error -match glob -body {
    lassign $ideal times p n
    measure::ring_check $times [lrange $p 0 6] [lrange $n 0 6] 0.0 12e-9 10
} -result {*eight phases needed*}

test ring_check-11 {window beyond the record} -returnCodes error -match glob -body {
    lassign $ideal times p n
    measure::ring_check $times $p $n 0.0 20e-9 10
} -result {*leaves the record*}

test ring_check-12 {expected count of zero} -returnCodes error -match glob -body {
    lassign $ideal times p n
    measure::ring_check $times $p $n 0.0 12e-9 0
} -result {*must be 1 or more*}

# =============================================================================
# ring_phase
# =============================================================================

# theta = 0.3 + t / 1 ns, so the phase is floor(16 theta)
test ring_phase-1 {falling and rising halves} -body {
    lassign $ideal times p n
    measure::ring_phase $times $p $n {2.5e-9 3.05e-9 0.72e-9 11.65e-9}
} -result {44 53 16 191}

test ring_phase-2 {ring running backwards gives other codes} -body {
    set delays [lmap k {0 1 2 3 4 5 6 7} {expr {-$k / 16.0}}]
    lassign [ring [lrepeat 12 1e-9] $delays] times p n
    expr {[measure::ring_phase $times $p $n 3.05e-9] != 53}
} -result 1

# Phase 4 falls before phase 3, so only edges 0 to 2 have passed in order
test ring_phase-3 {edges counted in order only} -body {
    set delays [lmap k {0 1 2 4 3 5 6 7} {expr {$k / 16.0}}]
    lassign [ring [lrepeat 12 1e-9] $delays] times p n
    measure::ring_phase $times $p $n 2.91875e-9
} -result 50

test ring_phase-4 {instant before the first falling crossing} -returnCodes error \
    -match glob -body {
    lassign $ideal times p n
    measure::ring_phase $times $p $n 0.5e-9
} -result {*no falling crossing of phase 0 before*}

test ring_phase-5 {instant beyond the record} -returnCodes error -match glob -body {
    lassign $ideal times p n
    measure::ring_phase $times $p $n 13e-9
} -result {*leaves the record}

# =============================================================================
# start_time
# =============================================================================

set startup [triangle 1e-9 [concat {3e-9 2e-9 1.5e-9 1.2e-9 1.06e-9 1.04e-9} \
                                   [lrepeat 12 1e-9]]]

test start_time-1 {first period within 5%} -match approx -body {
    lassign $startup times values
    measure::start_time $times $values 2e-9 0.05
} -result {7.76e-9 1e-15}

test start_time-2 {first period within 7%} -match approx -body {
    lassign $startup times values
    measure::start_time $times $values 2e-9 0.07
} -result {6.7e-9 1e-15}

test start_time-3 {ring already running} -body {
    lassign [triangle 1e-9 [lrepeat 12 1e-9]] times values
    measure::start_time $times $values 5e-9 0.05
} -result 0.0

test start_time-4 {settled period from the last eight alone} -match approx -body {
    lassign [triangle 1e-9 [concat [lrepeat 10 2e-9] {1.5e-9} [lrepeat 9 1e-9]]] \
        times values
    measure::start_time $times $values 2e-9 0.05
} -result {20.5e-9 1e-15}

test start_time-5 {too few periods} -returnCodes error -match glob -body {
    lassign [triangle 1e-9 [lrepeat 5 1e-9]] times values
    measure::start_time $times $values 2e-9 0.05
} -result {*6 rising crossings, nine needed}

test start_time-6 {tolerance of zero} -returnCodes error -match glob -body {
    lassign $startup times values
    measure::start_time $times $values 2e-9 0
} -result {*tolerance must be a positive number*}

# =============================================================================
# swing
# =============================================================================

# A stopped phase wandering by up to 3 mV, and a running one of 0.7 V
set wander {}
set running {}
set steps {}
for {set i 0} {$i <= 400} {incr i} {
    set t [expr {$i * 50e-12}]
    lappend steps $t
    lappend wander [expr {0.003 * sin(7.3 * $i) * cos(1.9 * $i)}]
    lappend running [expr {0.7 * sin(2.0 * $pi_test * $t / 7e-9)}]
}

test swing-1 {stopped phase within 50 mV} -body {
    expr {[measure::swing $steps $wander 0.0 20e-9] < 0.05}
} -result 1

test swing-2 {running phase, negative peak counted} -match approx -body {
    measure::swing $steps [lmap v $running {expr {-abs($v)}}] 0.0 20e-9
} -result {0.7 1e-3}

test swing-3 {peak outside the window is left out} -match approx -body {
    measure::swing {0 1 2 3} {0.0 0.01 0.02 0.9} 0.0 2.0
} -result {0.02 1e-12}

test swing-4 {window end interpolated} -match approx -body {
    measure::swing {0 1 2 3} {0.0 0.01 0.02 0.9} 0.0 2.5
} -result {0.46 1e-12}

test swing-5 {garbled value} -returnCodes error -match glob -body {
    measure::swing {0 1 2} {0 0.1mV 0} 0 2
} -result {*not a number}

test swing-6 {window beyond the record} -returnCodes error -match glob -body {
    measure::swing {0 1 2} {0 0 0} 0 3
} -result {*leaves the record*}

# =============================================================================
# settle_fraction
# =============================================================================

# Phase 0 rises through zero at 1, 3, 5 and 7 ns and falls at 2, 4 and 6 ns.
# A ramp of 0.3 ns from -0.6 to 0.6 enters the 10% band 0.285 ns after it
# starts.
set grid {}
for {set i 0} {$i <= 7500} {incr i} {
    lappend grid [expr {$i * 1e-12}]
}
set pi [expr {acos(-1.0)}]
set edge [lmap t $grid {expr {sin($pi * ($t - 1e-9) / 1e-9)}}]

proc settle {starts lengths levels t0 t1 kind} {
    set bit [ramps $::grid $starts $lengths $levels]
    set bit_v  [lmap b $bit {expr {0.6 + $b / 2.0}}]
    set bit_vb [lmap b $bit {expr {0.6 - $b / 2.0}}]
    measure::settle_fraction $::grid $::edge $bit_v $bit_vb $t0 $t1 $kind
}

test settle_fraction-1 {one ramp after a rising crossing} -match approx -body {
    settle {1e-9} {0.3e-9} {-0.6 0.6} 0.5e-9 1.5e-9 rise
} -result {0.1425 1e-9}

foreach {name lengths} {
    2 {0.3e-9 0.4e-9 0.3e-9}
    3 {0.4e-9 0.3e-9 0.3e-9}
    4 {0.3e-9 0.3e-9 0.4e-9}
} {
    test settle_fraction-$name "ramps of $lengths, worst of three" -match approx -body {
        settle {1e-9 3e-9 5e-9} $lengths {-0.6 0.6 -0.6 0.6} 0.5e-9 5.5e-9 rise
    } -result {0.19 1e-9}
}

# The final level is taken a whole period on, so a bit that moves only
# 0.9 ns after its crossing reads late instead of settled.
test settle_fraction-5 {bit settling 0.6 T late} -match approx -body {
    settle {1.9e-9} {0.3e-9} {-0.6 0.6} 0.5e-9 1.5e-9 rise
} -result {0.5925 1e-9}

test settle_fraction-6 {falling crossings} -match approx -body {
    settle {2e-9 4e-9} {0.3e-9 0.4e-9} {0.6 -0.6 0.6} 1.5e-9 4.5e-9 fall
} -result {0.19 1e-9}

# A bit that toggles after falling crossings, timed from rising ones, still
# changes sign once a period, so it gives a figure, which reads about 0.64 T
# instead of 0.14 T and fails a 0.40 T limit.
test settle_fraction-7 {swapped edges read late} -match approx -body {
    settle {2e-9 4e-9} {0.3e-9 0.3e-9} {-0.6 0.6 -0.6} 0.5e-9 3.5e-9 rise
} -result {0.6425 1e-9}

test settle_fraction-8 {stuck bit} -returnCodes error -match glob -body {
    settle {} {} {0.6} 0.5e-9 3.5e-9 rise
} -result {*bit changes sign 0 times between the rise crossings at 1.000 ns and 3.000 ns}

test settle_fraction-9 {bit that toggles at half the rate} -returnCodes error \
    -match glob -body {
    settle {1e-9} {0.3e-9} {-0.6 0.6} 0.5e-9 3.5e-9 rise
} -result {*bit changes sign 0 times between the rise crossings at 3.000 ns and 5.000 ns}

test settle_fraction-10 {glitch adds two transitions} -returnCodes error \
    -match glob -body {
    settle {1e-9 2e-9 2.2e-9} {0.3e-9 0.1e-9 0.1e-9} {-0.6 0.6 -0.6 0.6} \
        0.5e-9 1.5e-9 rise
} -result {*bit changes sign 3 times*}

test settle_fraction-11 {no crossing in the window} -returnCodes error -match glob -body {
    settle {1e-9} {0.3e-9} {-0.6 0.6} 1.2e-9 1.8e-9 rise
} -result {*no rise crossing in*}

test settle_fraction-12 {last crossing has no successor} -returnCodes error \
    -match glob -body {
    settle {7e-9} {0.3e-9} {-0.6 0.6} 6.5e-9 7.2e-9 rise
} -result {*no rise crossing follows the one at*}

test settle_fraction-13 {kind other than rise or fall} -returnCodes error -match glob -body {
    settle {1e-9} {0.3e-9} {-0.6 0.6} 0.5e-9 1.5e-9 both
} -result {*kind must be rise or fall*}

test settle_fraction-14 {garbled bit} -returnCodes error -match glob -body {
    set bit [lreplace [lrepeat [llength $grid] 0.6] 100 100 0.6V]
    measure::settle_fraction $grid $edge $bit $bit 0.5e-9 1.5e-9 rise
} -result {*not a number}

test settle_fraction-15 {missing complement} -returnCodes error -match glob -body {
    measure::settle_fraction $grid $edge [lrepeat [llength $grid] 0.6] {} \
        0.5e-9 1.5e-9 rise
} -result {*0 values against 7501 times}

# =============================================================================
# slips
# =============================================================================

set steady [lrepeat 16 120]

test slips-1 {steady codes} -body {
    measure::slips $steady
} -result 0

test slips-2 {ramp of 2 codes a sample} -body {
    measure::slips [lmap k [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 end] \
                        {expr {40 + 2 * $k}}]
} -result 0

foreach {name index step count} {
    3 7 16 1
    4 7 8 1
    5 7 7 0
    6 7 -8 1
    7 0 16 1
    8 15 -16 1
    9 1 16 1
} {
    test slips-$name "code $index moved by $step" -body {
        measure::slips [lreplace $steady $index $index [expr {120 + $step}]]
    } -result $count
}

foreach {name code count} {10 12 8 11 13 0 12 243 0 13 244 8} {
    test slips-$name "every code at $code" -body {
        measure::slips [lrepeat 8 $code]
    } -result $count
}

test slips-14 {too few codes} -returnCodes error -match glob -body {
    measure::slips {120 120 120 120}
} -result {*4 values, at least 5 needed}

test slips-15 {garbled code} -returnCodes error -match glob -body {
    measure::slips {120 120 x120 120 120}
} -result {*"x120", not a number}

# =============================================================================
# code_error
# =============================================================================

test code_error-1 {mean 77 against 76.8} -match approx -body {
    measure::code_error {76 77 77 78} 0.6e9 0.125e9
} -result {0.2 1e-9}

test code_error-2 {mean below the ideal} -match approx -body {
    measure::code_error {76 76 77 77} 0.6e9 0.125e9
} -result {0.3 1e-9}

test code_error-3 {no codes} -returnCodes error -match glob -body {
    measure::code_error {} 0.6e9 0.125e9
} -result {*0 values, at least 1 needed}

test code_error-4 {ring frequency of zero} -returnCodes error -match glob -body {
    measure::code_error {77 77} 0 0.125e9
} -result {*f_vco must be a positive number*}

test code_error-5 {garbled code} -returnCodes error -match glob -body {
    measure::code_error {77 seventy} 0.6e9 0.125e9
} -result {*"seventy", not a number}

# =============================================================================
# decision_errors
# =============================================================================

set reference [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    expr {(250 + 37 * $k) % 256}
}]
proc shifted {codes offset {index -1} {extra 0}} {
    set result {}
    set k 0
    foreach code $codes {
        set value [expr {$code + $offset + ($k == $index ? $extra : 0)}]
        lappend result [expr {($value % 256 + 256) % 256}]
        incr k
    }
    return $result
}

test decision_errors-1 {constant offset of 5} -body {
    measure::decision_errors [shifted $reference 5] $reference
} -result {errors 0 margin 1.0 offset 5}

test decision_errors-2 {offset through the wrap} -body {
    measure::decision_errors [shifted $reference -3] $reference
} -result {errors 0 margin 1.0 offset 253}

test decision_errors-3 {one code off is legal} -body {
    measure::decision_errors [shifted $reference 5 7 1] $reference
} -result {errors 0 margin 0.0 offset 5}

foreach {name index} {4 0 5 15} {
    test decision_errors-$name "coarse error of 16 at sample $index" -body {
        measure::decision_errors [shifted $reference 5 $index 16] $reference
    } -result {errors 1 margin -15.0 offset 5}
}

test decision_errors-6 {two codes off, below the reference} -body {
    measure::decision_errors [shifted $reference 5 3 -2] $reference
} -result {errors 1 margin -1.0 offset 5}

test decision_errors-7 {half at 5, half at 6} -body {
    set readout [shifted $reference 5]
    foreach k {1 3 5 7 9 11 13 15} {
        lset readout $k [expr {([lindex $readout $k] + 1) % 256}]
    }
    measure::decision_errors $readout $reference
} -result {errors 0 margin 0.0 offset 5}

# Offsets 5, 6, 7 and 20 four times each: 6 has the most neighbours
test decision_errors-8 {tie between offsets} -body {
    set readout [lmap code $reference offset {
        5 6 7 20 5 6 7 20 5 6 7 20 5 6 7 20
    } {expr {($code + $offset) % 256}}]
    measure::decision_errors $readout $reference
} -result {errors 4 margin -13.0 offset 6}

test decision_errors-9 {fractional reference} -match approx -body {
    dict get [measure::decision_errors {10 20 30} {6.6 16.6 26.6}] margin
} -result {0.6 1e-9}

test decision_errors-10 {lengths differ} -returnCodes error -match glob -body {
    measure::decision_errors {1 2 3} {1 2}
} -result {*3 readout codes against 2 reference codes}

test decision_errors-11 {no samples} -returnCodes error -match glob -body {
    measure::decision_errors {} {}
} -result {*0 values, at least 1 needed}

# =============================================================================
# sample_errors
# =============================================================================

# Ring advancing 108.65 codes a sample, as at mid-scale, read by a readout
# whose amplifiers sample 0.4 code later than the reference instants. The
# readout's d(k) are the differences of its samples modulo 256.
proc phase_record {{fine 1} {index -1} {extra 0}} {
    set phases {}
    set samples {}
    for {set k 0} {$k <= 16} {incr k} {
        set theta [expr {1000.3 + 108.65 * $k}]
        lappend phases [expr {int(floor($theta))}]
        set sample [expr {int(floor($theta + 0.4))}]
        if {!$fine} {
            set sample [expr {16 * ($sample / 16)}]
        }
        if {$k == $index} {
            incr sample $extra
        }
        lappend samples $sample
    }
    set codes [lmap a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        expr {($b - $a) % 256}
    }]
    list $codes $phases
}

test sample_errors-1 {clean record} -body {
    dict get [measure::sample_errors {*}[phase_record]] errors
} -result 0

test sample_errors-2 {clean record, margin} -match approx -body {
    dict get [measure::sample_errors {*}[phase_record]] margin
} -result {0.0 1e-9}

# The mean of the dead decode's codes is off by 0.35 codes only, under the
# 0.5 code limit of the mean.
test sample_errors-3 {fine decode stuck at 0} -body {
    lassign [phase_record 0] codes phases
    list [expr {[dict get [measure::sample_errors $codes $phases] errors] > 0}] \
        [format %.4f [expr {abs([measure::mean $codes] - 108.65)}]]
} -result {1 0.3500}

test sample_errors-4 {slip of 16 codes at sample 8} -body {
    dict get [measure::sample_errors {*}[phase_record 1 8 16]] errors
} -result 2

test sample_errors-5 {slip of -16 codes at the last sample} -body {
    dict get [measure::sample_errors {*}[phase_record 1 16 -16]] errors
} -result 1

test sample_errors-6 {one sample a code late is legal} -body {
    dict get [measure::sample_errors {*}[phase_record 1 5 1]] errors
} -result 0

test sample_errors-7 {one sample two codes early} -body {
    dict get [measure::sample_errors {*}[phase_record 1 5 -2]] errors
} -result 2

test sample_errors-8 {difference through the wrap} -body {
    dict get [measure::sample_errors {250 3} {1000 1250 1509}] errors
} -result 0

test sample_errors-9 {phase count does not match} -returnCodes error -match glob -body {
    lassign [phase_record] codes phases
    measure::sample_errors $codes [lrange $phases 0 end-1]
} -result {*16 codes need 17 phases, not 16}

test sample_errors-10 {no codes} -returnCodes error -match glob -body {
    measure::sample_errors {} {0}
} -result {*0 values, at least 1 needed}

test sample_errors-11 {garbled phase} -returnCodes error -match glob -body {
    measure::sample_errors {108 109} {0 108 2x17}
} -result {*"2x17", not a number}

# =============================================================================
# power_mw
# =============================================================================

test power_mw-1 {ngspice source, 1 mA mean at 1.2 V} -match approx -body {
    set table [measure::read_table [file join $cases wrdata_sine.txt]]
    measure::power_mw [dict get $table time] [dict get $table i(va)] 1.2 0.0 2e-9
} -result {1.2 1e-6}

test power_mw-2 {uneven grid and a step} -match approx -body {
    set times {}
    set current {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend times [expr {$i * 1e-8}]
        lappend current -1e-3
    }
    lappend times 0.5e-6 1.0e-6
    lappend current -3e-3 -3e-3
    measure::power_mw $times $current 1.2 0.0 1e-6
} -result {2.4 1e-9}

test power_mw-3 {window inside a ramp} -match approx -body {
    measure::power_mw {0 1e-6} {0 -2e-3} 1.2 0.25e-6 0.75e-6
} -result {1.2 1e-9}

test power_mw-4 {window beyond the record} -returnCodes error -match glob -body {
    measure::power_mw {0 1e-6} {0 -2e-3} 1.2 0.0 2e-6
} -result {*leaves the record*}

test power_mw-5 {empty window} -returnCodes error -match glob -body {
    measure::power_mw {0 1e-6} {0 -2e-3} 1.2 0.5e-6 0.5e-6
} -result {*is empty}

test power_mw-6 {one point} -returnCodes error -match glob -body {
    measure::power_mw {0} {-2e-3} 1.2 0.0 1e-6
} -result {*too few points (1)}

# =============================================================================
# worst, median, mean
# =============================================================================

foreach {name values sense result} {
    1 {1 5 3} max 5
    2 {5 3 1} max 5
    3 {1 5 3} min 1
    4 {5 3 1} min 1
    5 {-0.2 -0.7} max -0.2
} {
    test worst-$name "$sense of $values" -body {
        measure::worst $values $sense
    } -result $result
}

test worst-6 {no values} -returnCodes error -match glob -body {
    measure::worst {}
} -result {*0 values, at least 1 needed}

test worst-7 {bad sense} -returnCodes error -match glob -body {
    measure::worst {1 2} largest
} -result {*sense must be max or min*}

test median-1 {odd count} -body {
    measure::median {3 1 2}
} -result 2.0

test median-2 {even count} -body {
    measure::median {4 1 3 2}
} -result 2.5

test mean-1 {mean} -body {
    measure::mean {1 2 6}
} -result 3.0

test mean-2 {garbled value} -returnCodes error -match glob -body {
    measure::mean {1 2 inf}
} -result {*"inf", not a number}

# =============================================================================
# window, value_at and sample_codes
# =============================================================================

test window-1 {rows between two instants, the bracketing points kept} -body {
    set table [dict create time {0 1 2 3 4 5} v(a) {10 11 12 13 14 15}]
    dict get [measure::window $table 1.5 3.2] v(a)
} -result {11 12 13 14}

test window-2 {window outside the record} -returnCodes error -match glob -body {
    measure::window [dict create time {0 1 2} v(a) {0 1 2}] 1 5
} -result {*leaves the record*}

test window-3 {table without time} -returnCodes error -match glob -body {
    measure::window [dict create v(a) {0 1 2}] 0 1
} -result {*no column time*}

test value_at-1 {linear interpolation} -match approx -body {
    measure::value_at {0 1 2} {0.0 2.0 -2.0} 1.25
} -result {1.0 1e-12}

test value_at-2 {instant after the record} -returnCodes error -match glob -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -result {*leaves the record}

# Clock of 8 ns period rising at 4, 12, 20 ns, sampled every 0.1 ns, so a
# crossing lands within 0.1 ns of its edge. Code bits change 1 ns after
# each rising edge, so halfway through a period they hold the new word.
proc clocked {words valids} {
    set times {}
    set clock {}
    set valid {}
    foreach name {b2 b1 b0} {
        set bit($name) {}
    }
    set count [llength $words]
    for {set i 0} {$i <= 80 * $count + 40} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        set phase [expr {fmod($t - 4e-9 + 8e-9, 8e-9)}]
        lappend clock [expr {$phase < 4e-9 ? 1.2 : 0.0}]
        set k [expr {int(floor(($t - 5e-9) / 8e-9))}]
        set k [expr {max(0, min($k, $count - 1))}]
        set word [lindex $words $k]
        lappend valid [lindex $valids $k]
        foreach name {b2 b1 b0} weight {4 2 1} {
            if {$word eq "x"} {
                lappend bit($name) 0.5
            } else {
                lappend bit($name) [expr {($word & $weight) ? 1.0 : 0.0}]
            }
        }
    }
    list $times $clock [list $bit(b2) $bit(b1) $bit(b0)] $valid
}

test sample_codes-1 {words read halfway, most significant bit first} -body {
    lassign [clocked {5 3 6 1} {1 1 1 1}] times clock bits valid
    lmap sample [measure::sample_codes $times $clock 1.2 $bits $valid] {
        lrange $sample 1 2
    }
} -result {{5 1} {3 1} {6 1}}

test sample_codes-2 {sample instants are the rising crossings} -match approx -body {
    lassign [clocked {5 3 6 1} {1 1 1 1}] times clock bits valid
    lmap sample [measure::sample_codes $times $clock 1.2 $bits $valid] {
        lindex $sample 0
    }
} -result {{4e-9 0.1e-9} {12e-9 0.1e-9} {20e-9 0.1e-9}}

test sample_codes-3 {codes before valid are flagged} -body {
    lassign [clocked {0 0 6 1} {0 0 1 1}] times clock bits valid
    lmap sample [measure::sample_codes $times $clock 1.2 $bits $valid] {
        lindex $sample 2
    }
} -result {0 0 1}

test sample_codes-4 {unknown bit while valid} -returnCodes error -match glob -body {
    lassign [clocked {5 x 6 1} {1 1 1 1}] times clock bits valid
    measure::sample_codes $times $clock 1.2 $bits $valid
} -result {*unknown code bit while valid*}

test sample_codes-5 {clock that never rises} -returnCodes error -match glob -body {
    measure::sample_codes {0 1 2} {0 0 0} 1.2 {{0 0 0}} {1 1 1}
} -result {*0 rising clock crossings, two needed}

# A mean of the points would read 2.2.
test time_average-1 {uneven steps weigh by time, not by point} -match approx -body {
    measure::time_average {0 1 1.1 1.2 4} {1.0 1.0 3.0 3.0 3.0} 0 4
} -result {{2.475 1e-12}}

test time_average-2 {window inside the record} -match approx -body {
    measure::time_average {0 2 4} {0.0 2.0 4.0} 1 3
} -result {{2.0 1e-12}}

test time_average-3 {garbled value} -returnCodes error -match glob -body {
    measure::time_average {0 1 2} {0 x 2} 0 2
} -result {*not a number}

test leave_time-1 {falling bit leaves 90% of its level} -match approx -body {
    measure::leave_time {0 1 2 3 4} {1.0 1.0 1.0 -1.0 -1.0} 0.5
} -result {{2.05 1e-12}}

test leave_time-2 {negative level, rising bit} -match approx -body {
    measure::leave_time {0 1 2 3 4} {-1.0 -1.0 -1.0 1.0 1.0} 0.5
} -result {{2.05 1e-12}}

test leave_time-3 {a bit that stays gives an empty answer} -body {
    measure::leave_time {0 1 2 3} {1.0 0.95 0.98 1.0} 0.0
} -result {}

test leave_time-4 {zero level} -returnCodes error -match glob -body {
    measure::leave_time {0 1 2} {0.0 1.0 1.0} 0.0
} -result {*level at 0.0 is zero*}

# =============================================================================
# Summary
# =============================================================================

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
