# =============================================================================
# measure.tcl   Waveform and code measurements for the benches
# =============================================================================

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_table column window value_at difference \
        crossings ring_check slips code_error power_mw settle_fraction \
        start_time swing leave_time handover flip ring_phase sample_codes \
        decision_errors sample_errors worst median mean
}

# =============================================================================
# Input checks
# =============================================================================

proc measure::Fail {procedure message} {
    error "measure::$procedure: $message" {} [list MEASURE $procedure]
}

# Tcl reads nan, inf and hexadecimal as doubles, and none of them is a
# number that ngspice or a code list should hold.
proc measure::IsNumber {text} {
    expr {[string is double -strict $text]
          && ![string match -nocase {*[nx]*} $text]}
}

proc measure::Numbers {procedure what values least} {
    if {[llength $values] < $least} {
        Fail $procedure "$what holds [llength $values] values, at least $least needed"
    }
    foreach value $values {
        if {![IsNumber $value]} {
            Fail $procedure "$what holds \"$value\", not a number"
        }
    }
    return [llength $values]
}

proc measure::Positive {procedure what value} {
    if {![IsNumber $value] || $value <= 0} {
        Fail $procedure "$what must be a positive number, not \"$value\""
    }
}

# Time series of equal lengths, two points or more, time never falling.
# ngspice can repeat a time point at a breakpoint, so equal times are kept.
proc measure::Series {procedure times args} {
    set count [llength $times]
    if {$count < 2} {
        Fail $procedure "too few points ($count)"
    }
    foreach values [list $times {*}$args] {
        if {[llength $values] != $count} {
            Fail $procedure "[llength $values] values against $count times"
        }

        # A string compares as text in expr, so a stray word would pass
        # unnoticed. A sum fails on it at once.
        if {[catch {tcl::mathop::+ {*}$values}]} {
            Fail $procedure "a series holds a value that is not a number"
        }
    }
    set previous [lindex $times 0]
    foreach t [lrange $times 1 end] {
        if {$t < $previous} {
            Fail $procedure "time falls at $t"
        }
        set previous $t
    }
}

proc measure::Window {procedure times t0 t1} {
    if {![IsNumber $t0] || ![IsNumber $t1] || $t0 >= $t1} {
        Fail $procedure "window \[$t0, $t1\] is empty"
    }
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$t0 < $first || $t1 > $last} {
        Fail $procedure "window \[$t0, $t1\] leaves the record \[$first, $last\]"
    }
}

# =============================================================================
# Helpers on sampled data
# =============================================================================

proc measure::Nanoseconds {t} {
    format "%.3f ns" [expr {$t * 1e9}]
}

# Index i with times(i) <= t < times(i+1), by bisection
proc measure::Index {times t} {
    set low  0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::At {times values t} {
    set i  [Index $times $t]
    set ta [lindex $times $i]
    set tb [lindex $times [expr {$i + 1}]]
    set va [lindex $values $i]
    set vb [lindex $values [expr {$i + 1}]]
    if {$tb == $ta} {
        return $vb
    }
    expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

proc measure::difference {values_a values_b} {
    if {[llength $values_a] != [llength $values_b]} {
        Fail difference "[llength $values_a] values against [llength $values_b]"
    }
    lmap a $values_a b $values_b {expr {$a - $b}}
}

proc measure::mean {values} {
    set count [Numbers mean values $values 1]
    expr {[tcl::mathop::+ {*}$values] / double($count)}
}

proc measure::median {values} {
    set count  [Numbers median values $values 1]
    set sorted [lsort -real $values]
    set half   [expr {$count / 2}]
    if {$count % 2} {
        return [expr {double([lindex $sorted $half])}]
    }
    expr {([lindex $sorted [expr {$half - 1}]] + [lindex $sorted $half]) / 2.0}
}

proc measure::worst {values {sense max}} {
    Numbers worst values $values 1
    switch -- $sense {
        max     { return [tcl::mathfunc::max {*}$values] }
        min     { return [tcl::mathfunc::min {*}$values] }
        default { Fail worst "sense must be max or min, not \"$sense\"" }
    }
}

# =============================================================================
# Tables
# =============================================================================

# Reads ngspice wrdata output written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail read_table "no readable file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Rows are checked whole against one pattern, which is several times
    # faster than a check of every field, and kept as the numeric strings.
    set real {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set row_pattern "^\\s*(?:$real\\s+)*$real\\s*\$"

    set names {}
    set rows  {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string is space $line]} {
            continue
        }

        # header
        if {![llength $names]} {
            foreach name [regexp -all -inline {\S+} $line] {
                if {[IsNumber $name]} {
                    Fail read_table "$path line $number holds numbers, not names (wr_vecnames unset)"
                }
                if {$name in $names} {
                    Fail read_table "$path has column $name twice (wr_singlescale unset)"
                }
                lappend names $name
            }
            continue
        }

        # row
        if {![regexp $row_pattern $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {![IsNumber $field]} {
                    Fail read_table "$path line $number: \"$field\" is not a number"
                }
            }
            Fail read_table "$path line $number is not a row of numbers"
        }
        if {[llength $line] != [llength $names]} {
            Fail read_table "$path line $number has [llength $line] fields for [llength $names] names"
        }
        lappend rows $line
    }

    if {![llength $names]} {
        Fail read_table "$path is empty"
    }
    if {[llength $rows] < 2} {
        Fail read_table "$path has too few points ([llength $rows])"
    }
    set table [dict create]
    set i 0
    foreach name $names {
        dict set table $name [lmap row $rows {lindex $row $i}]
        incr i
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        Fail column "no column $name among [dict keys $table]"
    }
    dict get $table $name
}

# Rows of a table from the last point at or before t0 to the first at or
# after t1
proc measure::window {table t0 t1} {
    set times [column $table time]
    Series window $times
    Window window $times $t0 $t1
    set first [Index $times $t0]
    set last  [expr {min([Index $times $t1] + 1, [llength $times] - 1)}]
    dict map {name values} $table {lrange $values $first $last}
}

proc measure::value_at {times values t} {
    Series value_at $times $values
    if {![IsNumber $t] || $t < [lindex $times 0] || $t > [lindex $times end]} {
        Fail value_at "instant $t leaves the record"
    }
    At $times $values $t
}

# =============================================================================
# Crossings
# =============================================================================

# A point at the level counts as above it, so a waveform that touches the
# level gives one rising and one falling crossing at the same instant.
proc measure::crossings {times values level dir} {
    if {$dir ni {rise fall both}} {
        Fail crossings "direction must be rise, fall or both, not \"$dir\""
    }
    Series crossings $times $values
    if {![IsNumber $level]} {
        Fail crossings "level \"$level\" is not a number"
    }
    Crossings $times $values $level $dir
}

# Unchecked, for callers that have checked their series
proc measure::Crossings {times values level dir} {
    set result {}
    set ta [lindex $times 0]
    set va [lindex $values 0]
    set above_a [expr {$va >= $level}]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        set above_b [expr {$vb >= $level}]
        if {$above_b != $above_a
            && (($above_b && $dir ne "fall") || (!$above_b && $dir ne "rise"))} {
            lappend result [expr {$tb == $ta ? $ta
                                  : $ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}]
        }
        set ta $tb
        set va $vb
        set above_a $above_b
    }
    return $result
}

# =============================================================================
# Ring
# =============================================================================

# Edge j of a period, j = 0..15: falling zero crossings of phases 0..7, then
# rising crossings of phases 0..7. Returns a time-sorted list of {time j}.
proc measure::RingEdges {procedure times phases_p phases_n} {
    if {[llength $phases_p] != 8 || [llength $phases_n] != 8} {
        Fail $procedure "eight phases needed, got [llength $phases_p] and [llength $phases_n]"
    }
    Series $procedure $times {*}$phases_p {*}$phases_n
    set edges {}
    for {set k 0} {$k < 8} {incr k} {
        set phase [difference [lindex $phases_p $k] [lindex $phases_n $k]]
        foreach t [Crossings $times $phase 0.0 fall] {
            lappend edges [list $t $k]
        }
        foreach t [Crossings $times $phase 0.0 rise] {
            lappend edges [list $t [expr {$k + 8}]]
        }
    }
    lsort -real -index 0 $edges
}

# A cycle runs from one falling crossing of phase 0 to the next and must hold
# the sixteen edges exactly once and in order. Where fewer cycles than
# expected are found, or the ends of the window hold none, the missing ones
# count as bad, so a ring that stops or never starts cannot pass. With no
# cycle at all, median_period is empty.
proc measure::ring_check {times phases_p phases_n t0 t1 {expected 1}} {
    if {![string is integer -strict $expected] || $expected < 1} {
        Fail ring_check "expected cycle count must be 1 or more, not \"$expected\""
    }
    set all [RingEdges ring_check $times $phases_p $phases_n]
    Window ring_check $times $t0 $t1

    set edges  {}
    set starts {}
    foreach edge $all {
        lassign $edge t j
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$j == 0} {
            lappend starts [llength $edges]
        }
        lappend edges $edge
    }

    set cycles [expr {max(0, [llength $starts] - 1)}]
    if {$cycles == 0} {
        return [dict create cycles 0 bad_cycles $expected median_period {}]
    }

    # order within each cycle
    set disordered {}
    set periods {}
    for {set c 0} {$c < $cycles} {incr c} {
        set first [lindex $starts $c]
        set next  [lindex $starts $c+1]
        set order [lmap edge [lrange $edges $first $next-1] {lindex $edge 1}]
        lappend disordered [expr {$order ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}]
        lappend periods [expr {[lindex $edges $next 0] - [lindex $edges $first 0]}]
    }

    # period outliers, against the median of up to eight neighbours, so
    # that a ring swept by a ramp input keeps its cycles
    set median [median $periods]
    set local {}
    for {set c 0} {$c < $cycles} {incr c} {
        set around [concat [lrange $periods [expr {max(0, $c - 4)}] $c-1] \
                           [lrange $periods $c+1 $c+4]]
        lappend local [expr {[llength $around] ? [median $around] : [lindex $periods $c]}]
    }
    set bad 0
    foreach wrong $disordered period $periods reference $local {
        if {$wrong || $period < 0.8 * $reference || $period > 1.25 * $reference} {
            incr bad
        }
    }

    # missing cycles at the ends of the window
    set missing 0
    foreach gap [list [expr {[lindex $edges [lindex $starts 0] 0] - $t0}] \
                      [expr {$t1 - [lindex $edges [lindex $starts end] 0]}]] \
            reference [list [lindex $local 0] [lindex $local end]] {
        if {$gap > 1.25 * $reference} {
            incr missing [expr {int($gap / $reference)}]
        }
    }
    set missing [expr {max($missing, $expected - $cycles)}]

    dict create cycles $cycles bad_cycles [expr {$bad + $missing}] \
        median_period $median
}

# Phase in codes at each instant of a list: 16 for every falling crossing of
# phase 0 up to the instant, plus the index of the last edge passed since the
# latest one.
proc measure::ring_phase {times phases_p phases_n instants} {
    set edges [RingEdges ring_phase $times $phases_p $phases_n]
    Numbers ring_phase instants $instants 1
    set result {}
    foreach t $instants {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            Fail ring_phase "instant $t leaves the record"
        }
        set falls 0
        set latest -1
        for {set e 0} {$e < [llength $edges]} {incr e} {
            lassign [lindex $edges $e] te j
            if {$te > $t} {
                break
            }
            if {$j == 0} {
                incr falls
                set latest $e
            }
        }
        if {!$falls} {
            Fail ring_phase "no falling crossing of phase 0 before $t"
        }
        set code 0
        for {set e [expr {$latest + 1}]} {$e < [llength $edges]} {incr e} {
            lassign [lindex $edges $e] te j
            if {$te > $t} {
                break
            }
            if {$j == $code + 1} {
                set code $j
            }
        }
        lappend result [expr {16 * $falls + $code}]
    }
    return $result
}

# From t_supply to the start of the first period of phase 0 within the
# tolerance of the settled period, the median of the last eight
proc measure::start_time {times phase_v t_supply tolerance} {
    Positive start_time tolerance $tolerance
    set rises [crossings $times $phase_v 0.0 rise]
    if {![IsNumber $t_supply]
        || $t_supply < [lindex $times 0] || $t_supply > [lindex $times end]} {
        Fail start_time "supply instant $t_supply leaves the record"
    }
    if {[llength $rises] < 9} {
        Fail start_time "[llength $rises] rising crossings, nine needed"
    }
    set periods {}
    foreach ta [lrange $rises 0 end-1] tb [lrange $rises 1 end] {
        lappend periods [expr {$tb - $ta}]
    }
    set settled [median [lrange $periods end-7 end]]
    foreach period $periods start [lrange $rises 0 end-1] {
        if {abs($period - $settled) <= $tolerance * $settled} {
            return [expr {max(0.0, $start - $t_supply)}]
        }
    }
    Fail start_time "no period within $tolerance of $settled"
}

# =============================================================================
# Counter
# =============================================================================

# Worst settling of a differential bit after the crossings of edge_v of one
# kind, as a share of the time to the next crossing of that kind. Between
# the two the bit must change sign exactly once, and its final level is the
# one it holds at the second crossing.
proc measure::settle_fraction {times edge_v bit_v bit_vb t0 t1 kind} {
    if {$kind ni {rise fall}} {
        Fail settle_fraction "kind must be rise or fall, not \"$kind\""
    }
    Series settle_fraction $times $edge_v $bit_v $bit_vb
    Window settle_fraction $times $t0 $t1
    set bit   [difference $bit_v $bit_vb]
    set edges [Crossings $times $edge_v 0.0 $kind]
    set flips [Crossings $times $bit 0.0 both]

    set worst {}
    for {set e 0} {$e < [llength $edges]} {incr e} {
        set start [lindex $edges $e]
        if {$start < $t0 || $start > $t1} {
            continue
        }
        if {$e + 1 >= [llength $edges]} {
            Fail settle_fraction "no $kind crossing follows the one at [Nanoseconds $start]"
        }
        set stop [lindex $edges $e+1]

        # exactly one transition between the two crossings
        set count 0
        foreach flip $flips {
            if {$flip > $start && $flip < $stop} {
                incr count
            }
        }
        if {$count != 1} {
            Fail settle_fraction "bit changes sign $count times between the $kind crossings at [Nanoseconds $start] and [Nanoseconds $stop]"
        }

        # last excursion outside the band, searched backwards from the stop
        set final [At $times $bit $stop]
        set band  [expr {0.1 * abs($final)}]
        set settled $start
        set tb $stop
        set vb $final
        for {set i [Index $times $stop]} {$i >= 0} {incr i -1} {
            set ta [lindex $times $i]
            set va [lindex $bit $i]
            if {$ta <= $start} {
                set ta $start
                set va [At $times $bit $start]
            }
            if {abs($va - $final) > $band} {
                set edge [expr {$va > $final ? $final + $band : $final - $band}]
                set settled [expr {$ta + ($edge - $va) * ($tb - $ta) / ($vb - $va)}]
                break
            }
            if {$ta <= $start} {
                break
            }
            set tb $ta
            set vb $va
        }
        lappend worst [expr {($settled - $start) / ($stop - $start)}]
    }
    if {![llength $worst]} {
        Fail settle_fraction "no $kind crossing in \[$t0, $t1\]"
    }
    worst $worst
}

# Largest magnitude of a waveform on [t0, t1], the ends interpolated
proc measure::swing {times values t0 t1} {
    Series swing $times $values
    Window swing $times $t0 $t1
    set largest [expr {max(abs([At $times $values $t0]), abs([At $times $values $t1]))}]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            set largest [expr {max($largest, abs($v))}]
        }
    }
    return $largest
}

# First instant after t0 at which the waveform has left 90% of the level it
# held at t0, toward zero or beyond; empty where it never does.
proc measure::leave_time {times values t0} {
    Series leave_time $times $values
    Window leave_time $times $t0 [lindex $times end]
    set old [At $times $values $t0]
    if {$old == 0} {
        Fail leave_time "level at $t0 is zero, so no share of it can be left"
    }
    set edge [expr {0.9 * $old}]
    set ta $t0
    set va $old
    for {set i [expr {[Index $times $t0] + 1}]} {$i < [llength $times]} {incr i} {
        set tb [lindex $times $i]
        set vb [lindex $values $i]
        if {($old > 0 && $vb < $edge) || ($old < 0 && $vb > $edge)} {
            return [expr {$ta + ($edge - $va) * ($tb - $ta) / ($vb - $va)}]
        }
        set ta $tb
        set va $vb
    }
    return {}
}

# Hand-over of the counter at sampling instants near the crossings of its
# clock phase. A rising crossing toggles A and a falling one B. levels holds
# the clock phase as the selecting amplifier read it at each instant, 1 high
# and 0 low. Each instant belongs to its nearest crossing, and a reading of
# the level from before that crossing is old. An old reading selects the
# counter that the crossing toggles, so that counter must hold. Its old
# level is taken at the crossing of the other kind before, and hold runs
# from the instant until the counter leaves 90% of that level, negative
# where it left first. Returns one {edge kind offset read hold} per
# instant, kind rise or fall, offset the instant less the edge and hold
# empty for a new reading.
proc measure::handover {times clock bit_a bit_b instants levels} {
    Series handover $times $clock $bit_a $bit_b
    set count [Numbers handover instants $instants 1]
    if {[llength $levels] != $count} {
        Fail handover "$count instants against [llength $levels] levels"
    }
    foreach level $levels {
        if {$level ni {0 1}} {
            Fail handover "level \"$level\" is neither 0 nor 1"
        }
    }
    set rises [Crossings $times $clock 0.0 rise]
    set falls [Crossings $times $clock 0.0 fall]
    if {![llength $rises] || ![llength $falls]} {
        Fail handover "clock phase has [llength $rises] rising and [llength $falls] falling crossings"
    }
    set edges [lsort -real -index 0 [concat [lmap e $rises {list $e rise}] \
                                             [lmap e $falls {list $e fall}]]]

    set result {}
    foreach t $instants level $levels {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            Fail handover "instant $t leaves the record"
        }

        # nearest crossing and the one before it
        set nearest 0
        for {set e 1} {$e < [llength $edges]} {incr e} {
            if {abs([lindex $edges $e 0] - $t) < abs([lindex $edges $nearest 0] - $t)} {
                set nearest $e
            }
        }
        lassign [lindex $edges $nearest] edge kind
        set after [expr {$kind eq "rise" ? 1 : 0}]
        if {$level == $after} {
            lappend result [list $edge $kind [expr {$t - $edge}] new {}]
            continue
        }

        # old reading: the toggled counter's hold
        if {$nearest == 0} {
            Fail handover "no crossing before the $kind crossing at [Nanoseconds $edge], so the old level is unknown"
        }
        set before [lindex $edges $nearest-1 0]
        set bit [expr {$kind eq "rise" ? $bit_a : $bit_b}]
        set leave [leave_time $times $bit $before]
        if {$leave eq {}} {
            Fail handover "counter [expr {$kind eq "rise" ? "A" : "B"}] never leaves its level after [Nanoseconds $before]"
        }
        lappend result [list $edge $kind [expr {$t - $edge}] old [expr {$leave - $t}]]
    }
    return $result
}

# Where the selecting amplifier's reading turns from old to new on one kind
# of edge: the offset midway between the latest old reading and the
# earliest new one among the entries of handover. Empty where that kind was
# not read on both sides.
proc measure::flip {entries kind} {
    if {$kind ni {rise fall}} {
        Fail flip "kind must be rise or fall, not \"$kind\""
    }
    set old {}
    set new {}
    foreach entry $entries {
        if {[llength $entry] != 5} {
            Fail flip "entry \"$entry\" is not {edge kind offset read hold}"
        }
        lassign $entry edge which offset read hold
        if {$which ne $kind} {
            continue
        }
        switch -- $read {
            old     { lappend old $offset }
            new     { lappend new $offset }
            default { Fail flip "reading \"$read\" is neither old nor new" }
        }
    }
    if {![llength $old] || ![llength $new]} {
        return {}
    }
    expr {([tcl::mathfunc::max {*}$old] + [tcl::mathfunc::min {*}$new]) / 2.0}
}

# =============================================================================
# Codes
# =============================================================================

# A slip is a code 8 or more away from the median of its four nearest
# neighbours, or a code outside 13 to 243.
proc measure::slips {codes} {
    set count [Numbers slips codes $codes 5]
    set slips 0
    for {set k 0} {$k < $count} {incr k} {
        set first [expr {min(max($k - 2, 0), $count - 5)}]
        set neighbours {}
        for {set i $first} {$i < $first + 5} {incr i} {
            if {$i != $k} {
                lappend neighbours [lindex $codes $i]
            }
        }
        set code [lindex $codes $k]
        if {abs($code - [median $neighbours]) >= 8 || $code < 13 || $code > 243} {
            incr slips
        }
    }
    return $slips
}

proc measure::code_error {codes f_vco f_s} {
    Numbers code_error codes $codes 1
    Positive code_error f_vco $f_vco
    Positive code_error f_s $f_s
    expr {abs([mean $codes] - 16.0 * $f_vco / $f_s)}
}

# The readout's output word, read halfway between rising clock crossings.
# bits lists the dac_bridge outputs from the most significant bit down, each
# 0 or 1 (0.5 where the logic value is unknown). Returns one {t code valid}
# per clock period, t being the rising crossing that starts it. An unknown
# bit while valid is high is an error, never a code.
proc measure::sample_codes {times clock vdd bits valid} {
    Series sample_codes $times $clock $valid {*}$bits
    Positive sample_codes vdd $vdd
    set edges [Crossings $times $clock [expr {$vdd / 2.0}] rise]
    if {[llength $edges] < 2} {
        Fail sample_codes "[llength $edges] rising clock crossings, two needed"
    }
    set result {}
    foreach ta [lrange $edges 0 end-1] tb [lrange $edges 1 end] {
        set t [expr {($ta + $tb) / 2.0}]
        set flag [At $times $valid $t]
        set code 0
        set known 1
        foreach bit $bits {
            set level [At $times $bit $t]
            if {$level > 0.75} {
                set code [expr {2 * $code + 1}]
            } elseif {$level < 0.25} {
                set code [expr {2 * $code}]
            } else {
                set known 0
            }
        }
        if {$flag > 0.75} {
            if {!$known} {
                Fail sample_codes "unknown code bit while valid, at $t"
            }
            lappend result [list $ta $code 1]
        } elseif {$flag < 0.25} {
            lappend result [list $ta [expr {$known ? $code : {}}] 0]
        } else {
            Fail sample_codes "valid is unknown at $t"
        }
    }
    return $result
}

# Offset removed is the most common difference. On a tie, the candidate with
# the most differences within one code of it is taken.
proc measure::decision_errors {readout_codes reference_codes} {
    set count [Numbers decision_errors "readout codes" $readout_codes 1]
    Numbers decision_errors "reference codes" $reference_codes 1
    if {[llength $reference_codes] != $count} {
        Fail decision_errors "$count readout codes against [llength $reference_codes] reference codes"
    }

    set differences [lmap a $readout_codes b $reference_codes {
        expr {fmod(fmod($a - $b, 256.0) + 256.0, 256.0)}
    }]
    foreach difference $differences {
        dict incr tally [expr {round($difference) % 256}]
    }
    set offset {}
    set best {}
    foreach candidate [lsort -integer [dict keys $tally]] {
        set near 0
        foreach step {-1 0 1} {
            set key [expr {($candidate + $step) % 256}]
            if {[dict exists $tally $key]} {
                incr near [dict get $tally $key]
            }
        }
        set score [list [dict get $tally $candidate] $near]
        if {$best eq {} || [lindex $score 0] > [lindex $best 0]
            || ([lindex $score 0] == [lindex $best 0]
                && [lindex $score 1] > [lindex $best 1])} {
            set best $score
            set offset $candidate
        }
    }

    set errors 0
    set largest 0.0
    foreach difference $differences {
        set residual [expr {fmod($difference - $offset + 384.0, 256.0) - 128.0}]
        set largest  [expr {max($largest, abs($residual))}]
        if {abs($residual) > 1.0} {
            incr errors
        }
    }
    dict create errors $errors margin [expr {1.0 - $largest}] offset $offset
}

# Each first difference d(k) of the readout against the ring's own phase
# advance between its two sampling instants, phases holding one more entry
# than codes. A difference of more than one code, modulo 256, is an error.
proc measure::sample_errors {codes phases} {
    set count [Numbers sample_errors codes $codes 1]
    Numbers sample_errors phases $phases 2
    if {[llength $phases] != $count + 1} {
        Fail sample_errors "$count codes need [expr {$count + 1}] phases, not [llength $phases]"
    }
    set errors 0
    set largest 0.0
    foreach code $codes before [lrange $phases 0 end-1] after [lrange $phases 1 end] {
        set residual [expr {fmod(fmod($code - ($after - $before), 256.0) + 384.0, 256.0) - 128.0}]
        set largest  [expr {max($largest, abs($residual))}]
        if {abs($residual) > 1.0} {
            incr errors
        }
    }
    dict create errors $errors margin [expr {1.0 - $largest}]
}

# =============================================================================
# Supply
# =============================================================================

# ngspice gives a source's current as negative while it delivers, so the
# power is -vdd times the mean current.
proc measure::power_mw {times current vdd t0 t1} {
    Series power_mw $times $current
    Window power_mw $times $t0 $t1
    if {![IsNumber $vdd]} {
        Fail power_mw "supply \"$vdd\" is not a number"
    }
    expr {-1000.0 * $vdd * [Average $times $current $t0 $t1]}
}

# Mean over time of a waveform on [t0, t1], trapezoidal
proc measure::time_average {times values t0 t1} {
    Series time_average $times $values
    Window time_average $times $t0 $t1
    Average $times $values $t0 $t1
}

# Unchecked, for callers that have checked their series and window
proc measure::Average {times current t0 t1} {
    set charge 0.0
    for {set i [Index $times $t0]} {$i + 1 < [llength $times]} {incr i} {
        set ta [lindex $times $i]
        set tb [lindex $times $i+1]
        if {$ta >= $t1} {
            break
        }
        if {$tb <= $ta} {
            continue
        }

        # clip the segment to the window
        set ia [lindex $current $i]
        set slope [expr {([lindex $current $i+1] - $ia) / ($tb - $ta)}]
        set start [expr {max($t0, $ta)}]
        set stop  [expr {min($t1, $tb)}]
        set charge [expr {$charge + 0.5 * (2.0 * $ia + $slope * ($start - $ta)
                                          + $slope * ($stop - $ta)) * ($stop - $start)}]
    }
    expr {$charge / ($t1 - $t0)}
}
