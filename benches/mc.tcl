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

# instants at the phase-0 amplifier's clock pin
set pin [measure::crossings $times [measure::column $table v(xs.xbank.clk0)] [expr {$vdd / 2.0}] rise]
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

# where each instant fell against its phase-0 edge, and what the phase-0
# amplifier made of it
# Each instant belongs to the phase-0 crossing nearest to its pin. On a
# rising crossing the old phase 0 reads low, on a falling one high; the
# decision is read 100 ps before the next clock edge reaches the pin, as the
# readout registers it there. A sample that reads the old phase 0 selects
# the counter that this crossing toggles (A1 on a rising one, B1 on a
# falling one), so that counter's hold after the instant is the margin.
lassign [slice_phases $table] p n
set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
set rises [measure::crossings $times $phase0 0.0 rise]
set falls [measure::crossings $times $phase0 0.0 fall]
set period [expr {([lindex $falls end] - [lindex $falls 0]) / ([llength $falls] - 1)}]
set bit_a [measure::difference [measure::column $table v(xs.qa1)] [measure::column $table v(xs.qab1)]]
set bit_b [measure::difference [measure::column $table v(xs.qb1)] [measure::column $table v(xs.qbb1)]]
set edges [lsort -real -index 0 [concat [lmap e $rises {list $e a}] [lmap e $falls {list $e b}]]]
set f0 [measure::column $table v(f0)]
set offsets {}
set reads {}
set holds {}
foreach a {old new} {
    foreach half {a b} {
        set count($a,$half) 0
        set offset($a,$half) {}
    }
}
foreach t [lrange $pin 1 16] next [lrange $pin 2 17] {
    set nearest {}
    foreach edge $edges {
        if {$nearest eq {} || abs([lindex $edge 0] - $t) < abs([lindex $nearest 0] - $t)} {
            set nearest $edge
        }
    }
    lassign $nearest edge half
    set level [expr {[measure::value_at $times $f0 [expr {$next - 100e-12}]] > $vdd / 2.0}]
    set read [expr {($half eq "a") == $level ? "new" : "old"}]
    incr count($read,$half)
    lappend offset($read,$half) [expr {$t - $edge}]
    lappend offsets [format %.1f [expr {($t - $edge) * 1e12}]]
    lappend reads $read
    if {$read eq "old"} {
        set leave [measure::leave_time $times [set bit_$half] $edge]
        if {$leave eq {}} {
            puts "counter $half did not toggle after the edge at [format %.3f [expr {$edge * 1e9}]] ns: no figure"
            exit 0
        }
        lappend holds [expr {$leave - $t}]
    }
}
puts "offset from edge, ps:   $offsets"
puts "phase-0 reading:        $reads"
puts "hold after old readings, ps: [lmap h $holds {format %.0f [expr {$h * 1e12}]}]"
set least [tcl::mathfunc::min $count(old,a) $count(new,a) $count(old,b) $count(new,b)]
puts "handover_reads = $least"
foreach half {a b} name {rising falling} {
    if {$count(old,$half) == 0 || $count(new,$half) == 0} {
        puts "$name edges read the old phase 0 $count(old,$half) times and the new $count(new,$half) times, so the hand-over was not sampled: no figure"
        exit 0
    }
}

# the amplifier's flip on each kind of edge, between the latest offset that
# read the old level and the earliest that read the new one; the bank
# samples later than its pin by minus their mean
set flips {}
foreach half {a b} {
    lappend flips [expr {([tcl::mathfunc::max {*}$offset(old,$half)]
                          + [tcl::mathfunc::min {*}$offset(new,$half)]) / 2.0}]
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
puts [format "f_vco_ghz = %.4f" [expr {1e-9 / $period}]]
