# =============================================================================
# hold.tcl   Counter hold and codes over the input range
# =============================================================================

source [file join [file dirname [info script]] slice_codes.tcl]

set vdd $env(SIGNOFF_VDD)
set top [expr {[info exists env(SIGNOFF_LEVEL4)] ? $env(SIGNOFF_LEVEL4) : $vdd}]
set levels [list -0.1 0.8 0.9 [format %g $top]]
set per_level 8

set table [measure::read_table [file join $env(SIGNOFF_DIR) hold_wave]]
set times [measure::column $table time]
lassign [slice_phases $table] p n

# =============================================================================
# Instants
# =============================================================================

# base sample, eight instants a level, three flush edges
set count [expr {1 + $per_level * [llength $levels] + 3}]
set pin [measure::crossings $times [measure::column $table v(xs.xbank.clk7)] [expr {$vdd / 2.0}] rise]
if {[llength $pin] != $count} {
    puts "[llength $pin] clock edges at the amplifier, $count expected: no figure"
    exit 0
}
foreach ta [lrange $pin 0 end-3] tb [lrange $pin 1 end-2] {
    if {$tb - $ta < 2e-9} {
        puts "instants [format %.3f [expr {$ta * 1e9}]] and [format %.3f [expr {$tb * 1e9}]] ns closer than 2 ns: no figure"
        exit 0
    }
}

# Each level's instants must lie after its input step.
set begins [list [lindex $times 0]]
foreach step {step2 step3 step4} {
    set rises [measure::crossings $times [measure::column $table v($step)] 0.5 rise]
    if {[llength $rises] != 1} {
        puts "input $step rises [llength $rises] times, once expected: no figure"
        exit 0
    }
    lappend begins [lindex $rises 0]
}
for {set level 0} {$level < [llength $levels]} {incr level} {
    set first [expr {1 + $level * $per_level}]
    set instants($level) [lrange $pin $first [expr {$first + $per_level - 1}]]
    if {[lindex $instants($level) 0] < [lindex $begins $level]} {
        puts "first instant at [lindex $levels $level] V comes before its input step: no figure"
        exit 0
    }
}

# readout: the code of period m is s(m-2) - s(m-3), so the code of instant
# k against instant k-1 is read in period k+2
set bits [lmap b {7 6 5 4 3 2 1 0} {measure::column $table v(c$b)}]
set samples [measure::sample_codes $times [measure::column $table v(clk)] $vdd \
                 $bits [measure::column $table v(valid)]]
set codes {}
for {set k 1} {$k < $count - 3} {incr k} {
    lassign [lindex $samples $k+2] t code valid
    if {!$valid} {
        puts "code of instant $k not valid: no figure"
        exit 0
    }
    lappend codes $code
}

# =============================================================================
# Ring and hand-over at each level
# =============================================================================

# The ring must run in order at -0.1 V to 0.9 V. At vdd it may also stand
# still, and then no hand-over happens and only its codes are scored.
# The phase-7 amplifier's decision is read 100 ps before the next clock
# edge reaches its pin. Its output is high where p7 leads n7, so the
# counter's clock phase n7 - p7 read low.
set select [measure::difference [lindex $n 7] [lindex $p 7]]
set bit_a [measure::difference [measure::column $table v(xs.qa1)] [measure::column $table v(xs.qab1)]]
set bit_b [measure::difference [measure::column $table v(xs.qb1)] [measure::column $table v(xs.qbb1)]]
set f7 [measure::column $table v(f7)]
set least {}
set complete 1
set apertures {}
for {set level 0} {$level < [llength $levels]} {incr level} {
    set name "[lindex $levels $level] V"
    set first [lindex $instants($level) 0]
    set last [lindex $instants($level) end]
    set state [slice_ring_state $table $first $last 2]
    if {$state eq "stopped" && $level == [llength $levels] - 1} {
        puts "$name: ring stopped, no hand-over, codes scored against no advance"
        lappend apertures {}
        continue
    }
    if {$state ne "runs"} {
        puts "$name: ring $state: no figure"
        exit 0
    }
    set falls [lmap t [measure::crossings $times $select 0.0 fall] {
        if {$t < $first || $t > $last} continue
        set t
    }]
    set f_vco [expr {([llength $falls] - 1) / ([lindex $falls end] - [lindex $falls 0])}]

    set next [lrange $pin [expr {1 + $level * $per_level + 1}] [expr {($level + 1) * $per_level + 1}]]
    set read [lmap t $next {expr {[measure::value_at $times $f7 [expr {$t - 100e-12}]] < $vdd / 2.0}}]
    if {[catch {measure::handover $times $select $bit_a $bit_b $instants($level) $read} handover]} {
        puts "$name: $handover: no figure"
        exit 0
    }
    set offsets {}
    set holds {}
    foreach entry $handover {
        lassign $entry edge kind offset reading hold
        lappend offsets "[format %.0f [expr {$offset * 1e12}]]$reading"
        if {$reading eq "old"} {
            lappend holds $hold
        }
    }

    # The least hold stands only where both kinds of edge were read on both
    # sides of the amplifier's flip, since otherwise no instant came close
    # enough to it.
    set flips [lmap kind {rise fall} {measure::flip $handover $kind}]
    puts "$name: ring runs at [format %.4f [expr {$f_vco / 1e9}]] GHz, offsets from edge (ps) $offsets"
    if {{} in $flips} {
        puts "$name: the hand-over was not read on both sides on each kind of edge: no hold figure"
        set complete 0
        lappend apertures {}
        continue
    }
    set level_least [measure::worst $holds min]
    lappend least $level_least
    lappend apertures [measure::mean $flips]
    set sides($level) [lmap entry $handover {
        lindex $flips [expr {[lindex $entry 1] eq "rise" ? 0 : 1}]
    }]
    puts [format "%s: flip %.1f ps rising, %.1f ps falling, least hold %.1f ps" $name \
              [expr {[lindex $flips 0] * 1e12}] [expr {[lindex $flips 1] * 1e12}] \
              [expr {$level_least * 1e12}]]
}

# =============================================================================
# Codes
# =============================================================================

# Each code against the ring's own phase advance between its two instants,
# taken where the amplifiers sample. Every instant lies on an edge of phase
# 7, and at the slow levels the flips on rising and falling edges differ by
# up to 90 ps, so each instant is moved by the flip of its own kind of
# edge. A level with no hand-over, and the base sample, take the mean flip.
set known [lmap aperture $apertures {if {$aperture eq {}} continue; set aperture}]
set mean [expr {[llength $known] ? [measure::mean $known] : 0.0}]
set sampled [list [expr {[lindex $pin 0] - $mean}]]
for {set level 0} {$level < [llength $levels]} {incr level} {
    if {![info exists sides($level)]} {
        set sides($level) [lrepeat $per_level $mean]
    }
    foreach t $instants($level) flip $sides($level) {
        lappend sampled [expr {$t - $flip}]
    }
}
set phases [measure::ring_phase $times $p $n $sampled]
set total 0
for {set level 0} {$level < [llength $levels]} {incr level} {
    set first [expr {$level * $per_level}]
    set last [expr {$first + $per_level - 1}]
    set level_codes [lrange $codes $first $last]
    set level_phases [lrange $phases $first [expr {$last + 1}]]
    set scored [measure::sample_errors $level_codes $level_phases]
    set advance [lmap a [lrange $level_phases 0 end-1] b [lrange $level_phases 1 end] {expr {$b - $a}}]
    puts "[lindex $levels $level] V: codes $level_codes, phase advance $advance, [dict get $scored errors] errors"
    incr total [dict get $scored errors]
}

puts "code_errors = $total"
if {$complete && [llength $least]} {
    puts [format "least_hold_ps = %.1f" [expr {[measure::worst $least min] * 1e12}]]
}
