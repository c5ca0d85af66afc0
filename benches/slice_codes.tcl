# =============================================================================
# slice_codes.tcl   Ring check and readout codes of a slice bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Phases p0..p7 and n0..n7 of the slice instance xs
proc slice_phases {table} {
    list [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(xs.p$k)}] \
         [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(xs.n$k)}]
}

# The ring in fundamental order over [t0, t1], with at least least cycles
proc slice_ring_ok {table t0 t1 least} {
    lassign [slice_phases $table] p n
    set check [measure::ring_check [measure::column $table time] $p $n $t0 $t1 $least]
    puts "ring: [dict get $check cycles] cycles, [dict get $check bad_cycles] bad"
    expr {[dict get $check bad_cycles] == 0 && [dict get $check cycles] >= $least}
}

# State of the ring over [t0, t1]: runs where it completes at least least
# cycles in fundamental order, stopped where no phase crosses zero at all,
# and disordered otherwise.
proc slice_ring_state {table t0 t1 least} {
    lassign [slice_phases $table] p n
    set times [measure::column $table time]
    set check [measure::ring_check $times $p $n $t0 $t1 $least]
    if {[dict get $check bad_cycles] == 0 && [dict get $check cycles] >= $least} {
        return runs
    }
    set window [measure::window $table $t0 $t1]
    lassign [slice_phases $window] p n
    set times [measure::column $window time]
    foreach plus $p minus $n {
        if {[llength [measure::crossings $times [measure::difference $plus $minus] 0.0 both]]} {
            return disordered
        }
    }
    return stopped
}

# Codes d(k) whose two samples both lie in [t0, t1]. The code read in the
# clock period that starts at rising edge m is s(m-2) - s(m-3), taken by the
# sense amplifiers at edges m-3 and m-2.
proc slice_codes {table vdd t0 t1} {
    set times [measure::column $table time]
    set bits [lmap b {7 6 5 4 3 2 1 0} {measure::column $table v(c$b)}]
    set samples [measure::sample_codes $times [measure::column $table v(clk)] \
                     $vdd $bits [measure::column $table v(valid)]]
    set codes {}
    set instants {}
    for {set m 3} {$m < [llength $samples]} {incr m} {
        set first [lindex $samples $m-3 0]
        set last  [lindex $samples $m-2 0]
        if {$first < $t0 || $last > $t1} {
            continue
        }
        lassign [lindex $samples $m] t code valid
        if {!$valid} {
            error "code at [format %.1f [expr {$t * 1e9}]] ns is not valid"
        }
        lappend codes $code
        lappend instants [list $first $last]
    }
    list $codes $instants
}
