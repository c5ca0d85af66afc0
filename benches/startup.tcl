# =============================================================================
# startup.tcl   Start-up, mode, stop and restart of the ring
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)

# =============================================================================
# Timeline of the deck and stop criterion
# =============================================================================

set tramp   5e-9
set texc    100e-9
set tedge   2e-9
set thold   80e-9
set tsupply [expr {0.9 * $tramp}]
set thigh   [expr {$texc + $tedge}]
set tlow    [expr {$thigh + $thold}]
set tback   [expr {$tlow + $tedge}]

# A stopped ring keeps phase 0 within 50 mV of zero over the last 20 ns of
# the hold. The noise currents make a stopped phase 0 wander about zero, so
# a crossing there counts only from beyond -50 mV to beyond +50 mV or back.
set stop_level 0.05
set stop_time  20e-9
set least_hold 20

# =============================================================================
# Helpers
# =============================================================================

proc phases {table} {
    list [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(p$k)}] \
         [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(n$k)}]
}

proc ns {t} {
    expr {$t eq {} ? "none" : [format %.2f [expr {$t * 1e9}]]}
}

# Delay from t_ref to the first period within 5% of the settled one, and the
# bad cycles from there to t_end; without a settled ring, every cycle that
# [t_ref, t_end] should hold counts as bad.
proc start_and_check {copy table t_ref t_end} {
    set part  [measure::window $table $t_ref $t_end]
    set times [measure::column $part time]
    lassign [phases $part] p n
    set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
    if {[catch {measure::start_time $times $phase0 $t_ref 0.05} delay]} {
        puts "copy $copy: $delay"
        set delay {}
        set check [measure::ring_check $times $p $n $t_ref $t_end 8]
    } else {
        set check [measure::ring_check $times $p $n [expr {$t_ref + $delay}] $t_end 8]
    }
    list $delay $check
}

# =============================================================================
# Each copy
# =============================================================================

set starts    {}
set restarts  {}
set wrong     {}
set stops     {}
set periods   {}
set frequencies {}
foreach copy {a b c} {
    set table [measure::read_table [file join $folder startup_$copy]]
    set table [dict map {name values} $table {
        set name [string map [list "v(${copy}_" v( "v(x$copy." v(] $name]
        set values
    }]
    set times [measure::column $table time]
    set end   [lindex $times end]

    # power-up at 0.8 V
    lassign [start_and_check $copy $table $tsupply $texc] start check
    set bad [dict get $check bad_cycles]
    set period [dict get $check median_period]
    puts "copy $copy power-up: start [ns $start] ns, [dict get $check cycles] cycles, [dict get $check bad_cycles] bad, period [ns $period] ns"
    lappend starts $start
    lappend periods $period

    # hold at vdd: crossings of phase 0 and its largest excursion at the end
    set hold [measure::window $table $thigh $tlow]
    set hold_times [measure::column $hold time]
    lassign [phases $hold] p n
    set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
    set last_crossings {}
    set late_falls {}
    foreach level [list $stop_level [expr {-$stop_level}]] {
        foreach t [measure::crossings $hold_times $phase0 $level both] {
            if {$t >= $tlow - $stop_time && $t <= $tlow} {
                lappend last_crossings $t
            }
        }
    }
    foreach t [measure::crossings $hold_times $phase0 0.0 fall] {
        if {$t >= $thigh + $thold / 2.0 && $t <= $tlow} {
            lappend late_falls $t
        }
    }
    set swing [measure::swing $hold_times $phase0 [expr {$tlow - $stop_time}] $tlow]
    set stopped [expr {![llength $last_crossings] && $swing < $stop_level}]
    # zero crossings of a stopped phase 0 are noise, not cycles
    if {$stopped} {
        set frequency 0.0
    } elseif {[llength $late_falls] >= 3} {
        set frequency [expr {([llength $late_falls] - 1)
                             / ([lindex $late_falls end] - [lindex $late_falls 0])}]
    } else {
        set frequency {}
    }
    puts "copy $copy at vdd: [llength $last_crossings] crossings and [format %.1f [expr {$swing * 1e3}]] mV of phase 0 in the last [ns $stop_time] ns, stopped $stopped"
    lappend stops $stopped
    lappend frequencies $frequency

    # return to 0.8 V: a restart where the ring stopped, a recovery otherwise
    lassign [start_and_check $copy $table $tback $end] delay check
    incr bad [dict get $check bad_cycles]
    set what [expr {$stopped ? "restart" : "recovery"}]
    puts "copy $copy after return: $what [ns $delay] ns, [dict get $check cycles] cycles, [dict get $check bad_cycles] bad"
    lappend restarts [expr {$stopped ? $delay : {}}]
    lappend wrong $bad
}

# =============================================================================
# Figures, worst of the three noise draws
# =============================================================================

puts "wrong_mode = [measure::worst $wrong]"
if {{} in $starts || [measure::worst $wrong] > 0} {
    puts "ring not in its fundamental mode in every copy: no start-up figures"
    exit 0
}
puts [format "start_ns = %.3f" [expr {[measure::worst $starts] * 1e9}]]

set period [measure::worst $periods]
set hold_periods [expr {$thold / $period}]
puts [format "hold_periods = %.1f" $hold_periods]
if {$hold_periods < $least_hold} {
    puts "hold at vdd shorter than $least_hold periods at 0.8 V: no stop or restart figure"
    exit 0
}
if {{} in $frequencies} {
    puts "ring neither stopped nor ran three cycles late in the hold: no stop figure"
    exit 0
}
puts [format "f_vdd_ghz = %.4f" [expr {[measure::worst $frequencies] / 1e9}]]
set stopped [measure::worst $stops min]
puts "stopped = $stopped"
if {!$stopped} {
    puts "ring did not stop at vin = vdd in every copy: no restart figure"
    exit 0
}
puts [format "restart_ns = %.3f" [expr {[measure::worst $restarts] * 1e9}]]
