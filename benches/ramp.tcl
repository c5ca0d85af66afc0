# =============================================================================
# ramp.tcl   Coarse-fine slips over the full-scale ramp
# =============================================================================

source [file join [file dirname [info script]] slice_codes.tcl]

set vdd    $env(SIGNOFF_VDD)
# The amplifiers sample at the clock's half swing, 50 ps into each edge, so
# the window closes 1 ns after the ramp to keep the sample at its end.
set tstart 44e-9
set tstop  [expr {$tstart + 512e-9 + 1e-9}]

set table [measure::read_table [file join $env(SIGNOFF_DIR) ramp_wave]]

# A stopped ring or a wrong mode prints no figure. 100 cycles is below the
# slowest corner's count over the record.
if {![slice_ring_ok $table 20e-9 [lindex [measure::column $table time] end] 100]} {
    puts "ring out of fundamental order or stopped: no figure"
    exit 0
}

lassign [slice_codes $table $vdd $tstart $tstop] codes instants
puts "codes: [llength $codes], first [lindex $codes 0], last [lindex $codes end]"
puts "codes_seen = [llength $codes]"
if {[llength $codes] != 64} {
    puts "expected 64 codes over the ramp: no figure"
    exit 0
}
puts "code_first = [lindex $codes 0]"
puts "code_last = [lindex $codes end]"
puts "slips = [measure::slips $codes]"
puts "codes [join $codes { }]"
