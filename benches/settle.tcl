# =============================================================================
# settle.tcl   Bit-1 settling as a share of the VCO period
# =============================================================================

source [file join [file dirname [info script]] slice_codes.tcl]

# The counter needs a few periods after power-up to fall into step, so the
# window opens at 15 ns.
set t0 15e-9

set table [measure::read_table [file join $env(SIGNOFF_DIR) settle_wave]]
set times [measure::column $table time]
set t1 [expr {[lindex $times end] - 2e-9}]
if {![slice_ring_ok $table $t0 [lindex $times end] 12]} {
    puts "ring out of fundamental order or stopped: no figure"
    exit 0
}

lassign [slice_phases $table] p n
set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
set falls {}
foreach t [measure::crossings $times $phase0 0.0 fall] {
    if {$t >= $t0} {
        lappend falls $t
    }
}
set period [expr {([lindex $falls end] - [lindex $falls 0]) / ([llength $falls] - 1)}]

set settle_a [measure::settle_fraction $times $phase0 [measure::column $table v(xs.qa1)] \
                  [measure::column $table v(xs.qab1)] $t0 $t1 $period]
set settle_b [measure::settle_fraction $times $phase0 [measure::column $table v(xs.qb1)] \
                  [measure::column $table v(xs.qbb1)] $t0 $t1 $period]

puts [format "f_vco_ghz = %.4f" [expr {1e-9 / $period}]]
puts [format "settle_a1 = %.4f" $settle_a]
puts [format "settle_b1 = %.4f" $settle_b]
puts [format "fraction = %.4f" [measure::worst [list $settle_a $settle_b]]]
