# =============================================================================
# counter_lock.tcl   When the coarse counter falls into step
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

# Bit n of A must toggle exactly once between two rising crossings of its
# enable, bit n of B exactly once between two falling ones, and B must equal
# A at every rising crossing. The enable of bit 1 is the counter's clock
# phase (the complement of phase 7) and that of bit n is bit n-1 of B. Each list holds four differential waveforms, bit 1
# first. Only crossings of the enables after t_start count, since every
# node of a discharged circuit sits near zero until the supply is up.
# Returns the end of the last interval that broke a rule, or the first
# rising crossing of the clock phase where none did. Every bit must show one clean
# interval of each kind after that instant, or the counter is not shown
# counting and an error is raised.
proc counter_lock {times enables bits_a bits_b t_start} {
    foreach what {enables bits_a bits_b} {
        if {[llength [set $what]] != 4} {
            error "counter_lock: $what holds [llength [set $what]] waveforms, four needed"
        }
    }
    measure::crossings $times [lindex $enables 0] 0.0 both
    if {![measure::IsNumber $t_start]} {
        error "counter_lock: start \"$t_start\" is not a number"
    }

    set broken {}
    set checks {}
    foreach enable $enables bit_a $bits_a bit_b $bits_b n {1 2 3 4} {
        set rises [Later [measure::crossings $times $enable 0.0 rise] $t_start]
        set falls [Later [measure::crossings $times $enable 0.0 fall] $t_start]
        set toggles_a [measure::crossings $times $bit_a 0.0 both]
        set toggles_b [measure::crossings $times $bit_b 0.0 both]
        if {$n == 1} {
            if {![llength $rises]} {
                error "counter_lock: the clock phase never rises after the start"
            }
            set first [lindex $rises 0]
        }

        foreach kind {a b} edges [list $rises $falls] toggles [list $toggles_a $toggles_b] {
            set clean {}
            foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {

                # B copies an A that no interval has checked yet, so it may
                # already hold that value and stay. The check of B = A at the
                # next rise still catches a wrong one.
                if {$kind eq "b" && ($rises eq {} || $start < [lindex $rises 0])} {
                    continue
                }
                set count 0
                foreach t $toggles {
                    if {$t >= $start && $t < $stop} {
                        incr count
                    }
                }
                if {$count == 1} {
                    lappend clean $start
                } else {
                    lappend broken $stop
                }
            }
            lappend checks [list $n $kind $clean]
        }

        foreach t $rises {
            set a [measure::value_at $times $bit_a $t]
            set b [measure::value_at $times $bit_b $t]
            if {($a > 0) != ($b > 0)} {
                lappend broken $t
            }
        }
    }

    set lock [expr {[llength $broken] ? [tcl::mathfunc::max {*}$broken] : $first}]
    foreach check $checks {
        lassign $check n kind clean
        set after 0
        foreach start $clean {
            if {$start >= $lock} {
                incr after
            }
        }
        if {!$after} {
            error "counter_lock: bit $n of [string toupper $kind] shows no clean interval after [format %.3f [expr {$lock * 1e9}]] ns"
        }
    }
    return $lock
}

proc Later {instants t_start} {
    lmap t $instants {expr {$t >= $t_start ? $t : [continue]}}
}
