# =============================================================================
# count.tcl   Counter core count errors against the phase
# =============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval count {}

# The core is read as the readout reads it, 0.05 of a half period before each
# phase crossing: C1 = F0 ? B1 : A1, Cn = C(n-1) ? Bn : An, s = 16 C + 8 F0.
# A counter in step advances s by exactly 8 codes at every instant. A chosen
# bit whose differential is under half the phase's swing counts as an error
# too; the half that the chain passes over may still be moving.
# Returns {errors instants}, or an empty list where the record can't be
# judged: fewer than least crossings after t0, or crossings that don't
# alternate between rising and falling.
proc count::errors {times phase bits_a bits_b t0 least} {
    set edges {}
    foreach dir {rise fall} {
        foreach t [measure::crossings $times $phase 0.0 $dir] {
            if {$t >= $t0} {
                lappend edges [list $t $dir]
            }
        }
    }
    set edges [lsort -real -index 0 $edges]
    if {[llength $edges] < $least} {
        return {}
    }
    for {set i 1} {$i < [llength $edges]} {incr i} {
        if {[lindex $edges $i 1] eq [lindex $edges $i-1 1]} {
            return {}
        }
    }

    # every series is checked once, then read unchecked
    set swing 0.0
    foreach value $phase {
        set swing [expr {max($swing, abs($value))}]
    }
    foreach series [concat $bits_a $bits_b] {
        measure::value_at $times $series [lindex $times 0]
    }

    set errors 0
    set instants 0
    set previous ""
    for {set i 1} {$i < [llength $edges]} {incr i} {
        set t_a [lindex $edges $i-1 0]
        set t_b [lindex $edges $i 0]
        set t [expr {$t_b - 0.05 * ($t_b - $t_a)}]
        set f0 [expr {[measure::At $times $phase $t] > 0 ? 1 : 0}]
        set chain $f0
        set coarse 0
        set resolved 1
        foreach bit_a $bits_a bit_b $bits_b weight {1 2 4 8} {
            set bit [expr {$chain ? [measure::At $times $bit_b $t] : [measure::At $times $bit_a $t]}]
            if {abs($bit) < 0.5 * $swing} {
                set resolved 0
            }
            set chain [expr {$bit > 0}]
            incr coarse [expr {$chain * $weight}]
        }
        set code [expr {16 * $coarse + 8 * $f0}]
        incr instants
        if {!$resolved} {
            incr errors
        } elseif {$previous ne "" && ($code - $previous) % 256 != 8} {
            incr errors
        }
        set previous $code
    }
    return [list $errors $instants]
}

# =============================================================================
# Bench
# =============================================================================

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) count_wave]]
    set times [measure::column $table time]
    set phase [measure::difference [measure::column $table v(phip)] \
                   [measure::column $table v(phin)]]
    set bits_a {}
    set bits_b {}
    foreach n {1 2 3 4} {
        lappend bits_a [measure::difference [measure::column $table v(qa$n)] \
                            [measure::column $table v(qab$n)]]
        lappend bits_b [measure::difference [measure::column $table v(qb$n)] \
                            [measure::column $table v(qbb$n)]]
    }

    # Four periods after the drive starts are left for the core to fall into
    # step from its power-up state. 32 periods give 64 crossings.
    set periods [expr {([lindex $times end] - 3e-9) / 36}]
    set result [count::errors $times $phase $bits_a $bits_b \
                    [expr {3e-9 + 4 * $periods}] 60]
    if {$result eq ""} {
        puts "phase drive short or not alternating: no figure"
        exit 0
    }
    lassign $result errors instants
    puts "instants = $instants"
    puts "errors = $errors"
}
