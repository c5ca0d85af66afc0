# =============================================================================
# mc.tcl   Coarse-fine decision errors of one mismatch sample
# =============================================================================

source [file join [file dirname [info script]] slice_codes.tcl]

set vdd $env(SIGNOFF_VDD)
set table [measure::read_table [file join $env(SIGNOFF_DIR) mc_wave]]
set times [measure::column $table time]
if {![slice_ring_ok $table 2e-9 [lindex $times end] 20]} {
    puts "ring out of fundamental order or stopped: no figure"
    exit 0
}

# instants at the phase-7 amplifier's clock pin
set pin [measure::crossings $times [measure::column $table v(xs.xbank.clk7)] [expr {$vdd / 2.0}] rise]
if {[llength $pin] != 20} {
    puts "[llength $pin] clock edges at the amplifier, 20 expected: no figure"
    exit 0
}
foreach ta [lrange $pin 0 16] tb [lrange $pin 1 17] {
    if {$tb - $ta < 2e-9} {
        puts "instants [format %.3f [expr {$ta * 1e9}]] and [format %.3f [expr {$tb * 1e9}]] ns closer than 2 ns: no figure"
        exit 0
    }
}

# readout: the code of period m is s(m-2) - s(m-3), so s(1)..s(16) follow
# from periods 3..18 relative to s(0), the base sample
set bits [lmap b {7 6 5 4 3 2 1 0} {measure::column $table v(c$b)}]
set samples [measure::sample_codes $times [measure::column $table v(clk)] $vdd \
                 $bits [measure::column $table v(valid)]]
set readout {}
set sum 0
for {set m 3} {$m <= 18} {incr m} {
    lassign [lindex $samples $m] t code valid
    if {!$valid} {
        puts "code of period $m not valid: no figure"
        exit 0
    }
    set sum [expr {($sum + $code) % 256}]
    lappend readout $sum
}

# hand-over at each instant
# The phase-7 amplifier's decision is read 100 ps before the next clock edge
# reaches its pin, as the readout registers it there. Its output is high
# where p7 leads n7, so the counter's clock phase n7 - p7 read low.
lassign [slice_phases $table] p n
set select [measure::difference [lindex $n 7] [lindex $p 7]]
set bit_a [measure::difference [measure::column $table v(xs.qa1)] [measure::column $table v(xs.qab1)]]
set bit_b [measure::difference [measure::column $table v(xs.qb1)] [measure::column $table v(xs.qbb1)]]
set f7 [measure::column $table v(f7)]
set instants [lrange $pin 1 16]
set levels [lmap next [lrange $pin 2 17] {
    expr {[measure::value_at $times $f7 [expr {$next - 100e-12}]] < $vdd / 2.0}
}]
if {[catch {measure::handover $times $select $bit_a $bit_b $instants $levels} handover]} {
    puts "$handover: no figure"
    exit 0
}

set offsets {}
set reads {}
set holds {}
foreach entry $handover {
    lassign $entry edge kind offset read hold
    incr count($read,$kind)
    lappend offsets [format %.1f [expr {$offset * 1e12}]]
    lappend reads $read
    if {$read eq "old"} {
        lappend holds $hold
    }
}
puts "offset from edge, ps:   $offsets"
puts "phase-7 reading:        $reads"
puts "hold after old readings, ps: [lmap h $holds {format %.0f [expr {$h * 1e12}]}]"
set least [tcl::mathfunc::min {*}[lmap key {old,rise new,rise old,fall new,fall} {
    expr {[info exists count($key)] ? $count($key) : 0}
}]]
puts "handover_reads = $least"

# the amplifier's flip on each kind of edge; the bank samples later than
# its pin by minus their mean
set flips {}
foreach kind {rise fall} name {rising falling} {
    set flip [measure::flip $handover $kind]
    if {$flip eq {}} {
        puts "$name edges were not read on both sides of the flip, so the hand-over was not sampled: no figure"
        exit 0
    }
    lappend flips $flip
}
set aperture [measure::mean $flips]
puts [format "flip_rise_ps = %.1f" [expr {[lindex $flips 0] * 1e12}]]
puts [format "flip_fall_ps = %.1f" [expr {[lindex $flips 1] * 1e12}]]

# reference: the ring's own phase at the pins, moved by that delay, relative
# to the base sample
set sampled [lmap t [lrange $pin 0 16] {expr {$t - $aperture}}]
set phase [measure::ring_phase $times $p $n $sampled]
set base [lindex $phase 0]
set reference [lmap s [lrange $phase 1 end] {expr {($s - $base) % 256}}]
puts "readout   $readout"
puts "reference $reference"

set result [measure::decision_errors $readout $reference]
puts "decision_errors = [dict get $result errors]"
puts [format "margin_ps = %.1f" [expr {[measure::worst $holds min] * 1e12}]]
set falls [measure::crossings $times $select 0.0 fall]
set period [expr {([lindex $falls end] - [lindex $falls 0]) / ([llength $falls] - 1)}]
puts [format "f_vco_ghz = %.4f" [expr {1e-9 / $period}]]
