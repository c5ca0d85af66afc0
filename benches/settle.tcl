# =============================================================================
# settle.tcl   Counter power-up and bit-1 settling
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] counter_lock.tcl]

# Settling is taken from 8 ns on, five periods after the counter falls into
# step, and the ring must run in order from there.
set t0 8e-9

set vdd   $env(SIGNOFF_VDD)
set table [measure::read_table [file join $env(SIGNOFF_DIR) settle_wave]]
set times [measure::column $table time]
set tend  [lindex $times end]
set t1    [expr {$tend - 2e-9}]

proc differential {table plus minus} {
    measure::difference [measure::column $table v($plus)] [measure::column $table v($minus)]
}

# =============================================================================
# Ring
# =============================================================================

set p [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(p$k)}]
set n [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(n$k)}]
set check [measure::ring_check $times $p $n $t0 $tend 10]
puts "ring: [dict get $check cycles] cycles, [dict get $check bad_cycles] bad"
if {[dict get $check bad_cycles] || [dict get $check cycles] < 10} {
    puts "ring out of fundamental order or stopped: no figure"
    exit 0
}
set period [dict get $check median_period]

# The counter's clock phase, the complement of phase 7, toggles A on its
# rising crossing and B on its falling one.
set clock [differential $table n7 p7]
puts [format "f_vco_ghz = %.4f" [expr {1e-9 / $period}]]

# =============================================================================
# Power-up
# =============================================================================

set supplied [measure::crossings $times [measure::column $table v(vdd)] [expr {0.9 * $vdd}] rise]
if {![llength $supplied]} {
    puts "supply never reaches 90%: no lock figure"
} else {
    set enables [list $clock]
    set bits_a {}
    set bits_b {}
    foreach bit {1 2 3 4} {
        lappend bits_a [differential $table qa$bit qab$bit]
        lappend bits_b [differential $table qb$bit qbb$bit]
    }
    lappend enables {*}[lrange $bits_b 0 2]
    set start [lindex $supplied 0]
    if {[catch {counter_lock $times $enables $bits_a $bits_b $start} lock]} {
        puts "$lock: no lock figure"
    } else {
        set periods [expr {($lock - $start) / $period}]
        puts [format "lock_ns = %.3f" [expr {$lock * 1e9}]]
        puts [format "counter_lock_periods = %.2f" $periods]
    }
}

# =============================================================================
# Bit-1 settling
# =============================================================================

set settle {}
foreach half {a b} kind {rise fall} {
    set plus  [expr {$half eq "a" ? "qa1" : "qb1"}]
    set minus [expr {$half eq "a" ? "qab1" : "qbb1"}]
    if {[catch {measure::settle_fraction $times $clock [measure::column $table v($plus)] \
                    [measure::column $table v($minus)] $t0 $t1 $kind} share]} {
        puts "bit 1 of [string toupper $half]: $share: no figure"
        exit 0
    }
    puts [format "settle_%s1 = %.4f" $half $share]
    lappend settle $share
}
puts [format "fraction = %.4f" [measure::worst $settle]]
