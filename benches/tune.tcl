# =============================================================================
# tune.tcl   Tuning curve figures from the tune bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

set folder  $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set inputs  {-0.1 0 0.16 0.32 0.48 0.64 0.8}
set names   {m0p10 0p00 0p16 0p32 0p48 0p64 0p80}

# The ring starts from .ic and the network settles within a few ns, so each
# step is judged after the first 4 ns. Each window must hold ten cycles.
set warmup   4e-9
set least    10

set frequency {}
set running  1
foreach step {0 1 2 3 4 5 6} name $names {
    set table [measure::read_table [file join $folder tune_$step]]
    set times [measure::column $table time]
    set p [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(p$k)}]
    set n [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(n$k)}]
    set t1 [lindex $times end]
    set check [measure::ring_check $times $p $n $warmup $t1 $least]
    puts "step $name: [dict get $check cycles] cycles, [dict get $check bad_cycles] bad"
    if {[dict get $check bad_cycles] > 0 || [dict get $check cycles] < $least} {
        set running 0
        continue
    }

    # mean frequency over whole cycles of phase 0
    set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
    set falls [lmap t [measure::crossings $times $phase0 0.0 fall] {
        if {$t < $warmup} continue
        set t
    }]
    set f [expr {([llength $falls] - 1) / ([lindex $falls end] - [lindex $falls 0])}]
    dict set frequency $name $f

    set vtune [measure::time_average $times [measure::column $table v(vtune)] $warmup $t1]
    puts [format "f_%s_ghz = %.4f" $name [expr {$f / 1e9}]]
    puts [format "vtune_%s_v = %.4f" $name $vtune]
    if {$name eq "0p80"} {
        puts [format "vring_min_v = %.4f" [expr {$vdd - $vtune}]]
    }
}

# Figures only where every step ran in fundamental order
if {!$running} {
    puts "ring out of fundamental order or stopped: no tuning figures"
    exit 0
}
set fmax [dict get $frequency 0p00]
set fmin [dict get $frequency 0p80]
puts [format "fmax_ghz = %.4f" [expr {$fmax / 1e9}]]
puts [format "fmin_ghz = %.4f" [expr {$fmin / 1e9}]]
puts [format "fneg_ghz = %.4f" [expr {[dict get $frequency m0p10] / 1e9}]]
puts [format "range_mhz = %.2f" [expr {($fmax - $fmin) / 1e6}]]
puts [format "gain_mhz_per_v = %.1f" [expr {($fmax - $fmin) / 0.8 / 1e6}]]
