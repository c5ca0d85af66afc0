# =============================================================================
# dc.tcl   Codes, sample errors and supply power at mid-scale
# =============================================================================

source [file join [file dirname [info script]] slice_codes.tcl]

set vdd $env(SIGNOFF_VDD)

# Sixteen codes from the seventeen samples taken at 44 to 172 ns
set t0 43e-9
set t1 173e-9

set table [measure::read_table [file join $env(SIGNOFF_DIR) dc_wave]]
set times [measure::column $table time]
if {![slice_ring_ok $table 20e-9 [lindex $times end] 20]} {
    puts "ring out of fundamental order or stopped: no figure"
    exit 0
}

lassign [slice_codes $table $vdd $t0 $t1] codes instants
if {[llength $codes] != 16} {
    puts "[llength $codes] codes in the window, 16 expected: no figure"
    exit 0
}
set first [lindex $instants 0 0]
set last  [lindex $instants end 1]
set period [expr {($last - $first) / 16.0}]

# ring frequency over the same window, whole cycles of phase 0
lassign [slice_phases $table] p n
set falls {}
foreach t [measure::crossings $times [measure::difference [lindex $p 0] [lindex $n 0]] 0.0 fall] {
    if {$t >= $first && $t <= $last} {
        lappend falls $t
    }
}
set f_vco [expr {([llength $falls] - 1) / ([lindex $falls end] - [lindex $falls 0])}]

# reference: the ring's phase where the phase-0 amplifier's clock pin rises,
# the first pin edge within 2 ns after each bench clock edge
set pin [measure::crossings $times [measure::column $table v(xs.xbank.clk0)] [expr {$vdd / 2.0}] rise]
set sampled {}
foreach t [concat [list $first] [lmap pair $instants {lindex $pair 1}]] {
    set edge {}
    foreach candidate $pin {
        if {$candidate > $t && $candidate < $t + 2e-9} {
            set edge $candidate
            break
        }
    }
    if {$edge eq {}} {
        puts "no clock edge at the amplifier pin after [format %.3f [expr {$t * 1e9}]] ns: no figure"
        exit 0
    }
    lappend sampled $edge
}
set phases [measure::ring_phase $times $p $n $sampled]
set scored [measure::sample_errors $codes $phases]

puts "codes [join $codes { }]"
puts "phase advance [join [lmap a [lrange $phases 0 end-1] b [lrange $phases 1 end] {expr {$b - $a}}] { }]"
puts [format "pin_delay_ps = %.1f" [expr {([lindex $sampled 0] - $first) * 1e12}]]
puts [format "f_vco_ghz = %.5f" [expr {$f_vco / 1e9}]]
puts [format "code_mean = %.4f" [measure::mean $codes]]
puts [format "code_expected = %.4f" [expr {16.0 * $f_vco * $period}]]
puts [format "code_error = %.4f" [measure::code_error $codes $f_vco [expr {1.0 / $period}]]]
puts "sample_errors = [dict get $scored errors]"
puts [format "sample_margin = %.2f" [dict get $scored margin]]
puts [format "power_mw = %.4f" [measure::power_mw $times [measure::column $table i(vdd)] $vdd $first $last]]
