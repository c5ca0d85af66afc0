# =============================================================================
# ringchar.tcl   Ring current and frequency at each forced rail
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

set rails {0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5}
set vdd $env(SIGNOFF_VDD)
set out [open [file join $env(SIGNOFF_DIR) ringchar.dat] w]
puts $out "# vtune_v i_ring_ma f_ghz"
foreach step {0 1 2 3 4 5 6 7 8 9 10} rail $rails {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) ringchar_$step]]
    set times [measure::column $table time]
    set phase0 [measure::difference [measure::column $table v(p0)] [measure::column $table v(n0)]]
    set falls [lmap t [measure::crossings $times $phase0 0.0 fall] {
        if {$t < 4e-9} continue
        set t
    }]
    if {[llength $falls] < 9} {
        puts "rail $rail: [llength $falls] periods after 4 ns, too few"
        continue
    }
    set t0 [lindex $falls 0]
    set t1 [lindex $falls end]
    set f [expr {([llength $falls] - 1) / ($t1 - $t0)}]
    set current [expr {-1e3 * [measure::time_average $times [measure::column $table i(vdd)] $t0 $t1]}]
    set name [string map {. p} [format %.2f $rail]]
    puts [format "f_%s_ghz = %.4f" $name [expr {$f / 1e9}]]
    puts [format "i_%s_ma = %.4f" $name $current]
    puts $out [format "%.3f %.5f %.5f" $rail $current [expr {$f / 1e9}]]
}
close $out
