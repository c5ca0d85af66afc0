# =============================================================================
# model_measure.tcl   Curves, jitter, delays and pair correction for the model
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]
package require math::linearalgebra

namespace eval model {}

# =============================================================================
# Tuning curve
# =============================================================================

# Levels of a stepped source: {level t_start t_end} for each stretch where it
# holds within 1 uV for at least least seconds
proc model::levels {times values least} {
    measure::Series levels $times $values
    set result {}
    set start [lindex $times 0]
    set level [lindex $values 0]
    set last $start
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {abs($v - $level) > 1e-6} {
            if {$last - $start >= $least} {
                lappend result [list $level $start $last]
            }
            set start $t
            set level $v
        }
        set last $t
    }
    set t [lindex $times end]
    if {$t - $start >= $least} {
        lappend result [list $level $start $t]
    }
    return $result
}

# Mean frequency over whole cycles between the first and last rising
# crossing of a differential phase inside [t0, t1]
proc model::frequency {times phase t0 t1 least} {
    set rises {}
    foreach t [measure::crossings $times $phase 0.0 rise] {
        if {$t >= $t0 && $t <= $t1} {
            lappend rises $t
        }
    }
    set cycles [expr {[llength $rises] - 1}]
    if {$cycles < $least} {
        measure::Fail frequency "[llength $rises] rising crossings, so [expr {max($cycles, 0)}] whole cycles, in [measure::Nanoseconds $t0] to [measure::Nanoseconds $t1], $least needed"
    }
    expr {$cycles / ([lindex $rises end] - [lindex $rises 0])}
}

# Mean frequency of a ring over whole periods inside [t0, t1], from its
# sixteen edges ({time index} pairs from measure::RingEdges). Every span of
# the most whole periods that fits is averaged, whichever edge it starts on.
proc model::edge_frequency {edges t0 t1 least} {
    set times {}
    set previous {}
    foreach edge $edges {
        lassign $edge t j
        if {$t < $t0 || $t > $t1} {
            continue
        }
        if {$previous ne {} && $j != ($previous + 1) % 16} {
            measure::Fail edge_frequency "edge $j follows edge $previous at [measure::Nanoseconds $t], out of the ring's order"
        }
        lappend times $t
        set previous $j
    }
    set periods [expr {max([llength $times] - 1, 0) / 16}]
    if {$periods < $least} {
        measure::Fail edge_frequency "[llength $times] edges, so $periods whole periods, in [measure::Nanoseconds $t0] to [measure::Nanoseconds $t1], $least needed"
    }
    set step [expr {16 * $periods}]
    set sum 0.0
    set spans 0
    for {set i 0} {$i + $step < [llength $times]} {incr i} {
        set sum [expr {$sum + $periods / ([lindex $times $i+$step] - [lindex $times $i])}]
        incr spans
    }
    expr {$sum / $spans}
}

# Frequency at each level of a stepped input from one ring's phases. The
# ring must run in fundamental order from start to the record's end, and
# exactly count levels must be found. Each level is measured from settle
# after its start, the first from start. Returns a list of {v f t0 t1}.
proc model::step_curve {times source phases_p phases_n count start settle least} {
    set check [measure::ring_check $times $phases_p $phases_n $start [lindex $times end]]
    if {[dict get $check bad_cycles] > 0} {
        measure::Fail step_curve "ring out of fundamental order or stopped, [dict get $check bad_cycles] bad cycles of [dict get $check cycles]"
    }
    set levels [levels $times $source 1e-9]
    if {[llength $levels] != $count} {
        measure::Fail step_curve "[llength $levels] input levels, $count expected"
    }
    set edges [measure::RingEdges step_curve $times $phases_p $phases_n]
    set result {}
    foreach level $levels {
        lassign $level v t0 t1
        set t0 [expr {$result eq {} ? max($t0, $start) : $t0 + $settle}]
        lappend result [list $v [edge_frequency $edges $t0 $t1 $least] $t0 $t1]
    }
    return $result
}

# Normalised input u = (v - 0.4) / 0.4, so the full scale is -1 to 1
proc model::normalised {v} {
    expr {($v - 0.4) / 0.4}
}

# Least-squares polynomial of the given order; coefficients c0 .. cN
proc model::fit {us values order} {
    measure::Numbers fit inputs $us 1
    measure::Numbers fit values $values 1
    if {[llength $us] != [llength $values]} {
        measure::Fail fit "[llength $us] inputs against [llength $values] values"
    }
    if {![string is integer -strict $order] || $order < 0 || $order >= [llength $us]} {
        measure::Fail fit "order \"$order\" needs between 0 and [expr {[llength $us] - 1}]"
    }
    set rows {}
    foreach u $us {
        set row {}
        for {set k 0} {$k <= $order} {incr k} {
            lappend row [expr {$u ** $k}]
        }
        lappend rows $row
    }
    math::linearalgebra::leastSquaresSVD $rows $values
}

proc model::evaluate {coefficients u} {
    set sum 0.0
    foreach c [lreverse $coefficients] {
        set sum [expr {$sum * $u + $c}]
    }
    return $sum
}

# Worst residual of a fit, relative to the value
proc model::residual {us values coefficients} {
    set worst 0.0
    foreach u $us value $values {
        set error [expr {abs([evaluate $coefficients $u] / $value - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Lowest order from 1 up to top whose worst relative residual is within
# floor; top itself where none is. Returns {order residual}.
proc model::choose_order {us values floor top} {
    for {set order 1} {$order <= $top} {incr order} {
        set worst [residual $us $values [fit $us $values $order]]
        if {$worst <= $floor || $order == $top} {
            return [list $order $worst]
        }
    }
}

# =============================================================================
# Pair correction
# =============================================================================

# Least-squares correction vd = b0 + b1 y + b2 y^2 + b3 y^3 of a pair's
# static transfer, code differences ys at inputs vds; with odd set, the
# landed form b1 y + b3 y^3. Returns {b0 b1 b2 b3}. The differences are
# scaled to unit range for the fit, which keeps the matrix well conditioned.
proc model::correction {ys vds {odd 0}} {
    measure::Numbers correction differences $ys 1
    measure::Numbers correction inputs $vds 1
    if {[llength $ys] != [llength $vds]} {
        measure::Fail correction "[llength $ys] differences against [llength $vds] inputs"
    }
    set powers [expr {$odd ? {1 3} : {0 1 2 3}}]
    if {[llength $ys] <= [llength $powers]} {
        measure::Fail correction "[llength $ys] points cannot fix [llength $powers] coefficients"
    }
    set scale [tcl::mathfunc::max {*}[lmap y $ys {expr {abs($y)}}]]
    if {[tcl::mathfunc::min {*}$ys] == [tcl::mathfunc::max {*}$ys]} {
        measure::Fail correction "the static transfer is flat"
    }
    set rows [lmap y $ys {
        set z [expr {$y / $scale}]
        lmap k $powers {expr {$z ** $k}}
    }]
    set fitted [math::linearalgebra::leastSquaresSVD $rows $vds]
    set coefficients {0.0 0.0 0.0 0.0}
    foreach k $powers a $fitted {
        lset coefficients $k [expr {$a / $scale ** $k}]
    }
    return $coefficients
}

# Points of a static transfer among the model testbench's lines, each
# "static VD MEAN". Returns {vds ys others}, others the remaining lines.
proc model::static_transfer {text count} {
    set vds {}
    set ys {}
    set others {}
    foreach line [split $text \n] {
        if {[regexp {^static (\S+) (\S+)$} $line -> v y]} {
            lappend vds $v
            lappend ys $y
        } elseif {[string trim $line] ne ""} {
            lappend others $line
        }
    }
    if {[llength $vds] != $count} {
        measure::Fail static_transfer "[llength $vds] points of the static transfer, $count expected"
    }
    measure::Numbers static_transfer inputs $vds 1
    measure::Numbers static_transfer differences $ys 1
    list $vds $ys $others
}

# Corrected values of a list of code differences
proc model::correct {coefficients ys} {
    measure::Numbers correct coefficients $coefficients 1
    measure::Numbers correct differences $ys 1
    lmap y $ys {evaluate $coefficients $y}
}

# Worst absolute residual of a correction over the static transfer
proc model::correction_residual {coefficients ys vds} {
    set worst 0.0
    foreach y $ys v $vds {
        set worst [expr {max($worst, abs([evaluate $coefficients $y] - $v))}]
    }
    return $worst
}

# =============================================================================
# Jitter and delays
# =============================================================================

# Mean absolute slope of a differential phase at its zero crossings in
# [t0, t1], in V/s, from the two points that bracket each crossing
proc model::edge_slope {times phase t0 t1} {
    measure::Series edge_slope $times $phase
    set slopes {}
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $phase 0 end-1] vb [lrange $phase 1 end] {
        if {$ta < $t0 || $tb > $t1 || ($va < 0.0) == ($vb < 0.0) || $tb == $ta} {
            continue
        }
        lappend slopes [expr {abs($vb - $va) / ($tb - $ta)}]
    }
    if {[llength $slopes] < 2} {
        measure::Fail edge_slope "[llength $slopes] crossings in [measure::Nanoseconds $t0] to [measure::Nanoseconds $t1], two needed"
    }
    measure::mean $slopes
}

# Rms period jitter of a ring of stages edges a period from the rms noise
# of one cell's output and its edge slope. The edges add as a random walk.
proc model::period_jitter {noise slope edges} {
    measure::Positive period_jitter noise $noise
    measure::Positive period_jitter slope $slope
    measure::Positive period_jitter edges $edges
    expr {sqrt($edges) * $noise / $slope}
}

# Mean delay from each crossing of a node to the last crossing of its
# reference before it, for crossings inside the windows ({t0 t1} pairs).
# Returns {mean worst count}.
proc model::delays {times reference reference_level node node_level windows} {
    set references [measure::crossings $times $reference $reference_level both]
    set found {}
    foreach t [measure::crossings $times $node $node_level both] {
        if {![Inside $t $windows]} {
            continue
        }
        set before [Preceding $references $t]
        if {$before ne {}} {
            lappend found [expr {$t - $before}]
        }
    }
    if {[llength $found] == 0} {
        measure::Fail delays "no crossing of the node inside the windows"
    }
    list [measure::mean $found] [measure::worst $found max] [llength $found]
}

# Worst delay from the reference's last crossing to a crossing of any of the
# nodes inside the windows, with the number of crossings found. A node that
# does not cross is left out, but one crossing at least must be found.
proc model::worst_delay {times reference reference_level nodes node_level windows} {
    set references [measure::crossings $times $reference $reference_level both]
    set worst {}
    set count 0
    foreach node $nodes {
        foreach t [measure::crossings $times $node $node_level both] {
            if {![Inside $t $windows]} {
                continue
            }
            set before [Preceding $references $t]
            if {$before eq {}} {
                continue
            }
            set delay [expr {$t - $before}]
            if {$worst eq {} || $delay > $worst} {
                set worst $delay
            }
            incr count
        }
    }
    if {$count == 0} {
        measure::Fail worst_delay "no crossing of any node inside the windows"
    }
    list $worst $count
}

# Last of the sorted instants at or before t, empty where none is
proc model::Preceding {instants t} {
    set before {}
    foreach r $instants {
        if {$r > $t} {
            break
        }
        set before $r
    }
    return $before
}

proc model::Inside {t windows} {
    foreach window $windows {
        lassign $window t0 t1
        if {$t >= $t0 && $t <= $t1} {
            return 1
        }
    }
    return 0
}

# Worst relative error of the model's mean codes against the transistors',
# in percent. Both are dicts keyed by input.
proc model::code_error_pct {transistor model} {
    if {[dict size $transistor] == 0} {
        measure::Fail code_error_pct "no transistor codes"
    }
    set worst 0.0
    dict for {input code} $transistor {
        if {![dict exists $model $input]} {
            measure::Fail code_error_pct "no model code at $input V"
        }
        measure::Positive code_error_pct "transistor code at $input V" $code
        set error [expr {100.0 * abs([dict get $model $input] / $code - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}
