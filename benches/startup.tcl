# =============================================================================
# startup.tcl   Start-up, mode and restart figures from the startup bench
# =============================================================================

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd    $env(SIGNOFF_VDD)

# Timeline of the deck
set tramp  5e-9
set texc   70e-9
set tback  [expr {$texc + 2e-9 + 10e-9 + 2e-9}]
set tsupply [expr {0.9 * $tramp}]

# Rows of a table between two instants
proc slice {table t0 t1} {
    set times [measure::column $table time]
    set first [measure::Index $times $t0]
    set last  [expr {[measure::Index $times $t1] + 1}]
    dict map {name values} $table {lrange $values $first $last}
}

proc phases {table} {
    list [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(p$k)}] \
         [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(n$k)}]
}

set starts   {}
set restarts {}
set wrong    {}
foreach copy {a b c} {
    set table [measure::read_table [file join $folder startup_$copy]]
    set table [dict map {name values} $table {
        set name [string map [list "v(${copy}_" v( "v(x$copy." v(] $name]
        set values
    }]

    # start-up, then the excursion
    set before [slice $table 0 $texc]
    set after  [slice $table $tback [lindex [measure::column $table time] end]]
    set bad 0
    set start {}
    set restart {}
    foreach part [list $before $after] t_ref [list $tsupply $tback] {
        set times [measure::column $part time]
        lassign [phases $part] p n
        set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
        if {[catch {measure::start_time $times $phase0 $t_ref 0.05} delay]} {
            puts "copy $copy: $delay"
            set delay {}
        }
        if {$delay eq {}} {

            # no settled ring: every cycle the window should hold is lost
            set check [measure::ring_check $times $p $n [expr {max($t_ref, [lindex $times 0])}] [lindex $times end] 8]
        } else {
            set check [measure::ring_check $times $p $n [expr {$t_ref + $delay}] [lindex $times end] 8]
        }
        incr bad [dict get $check bad_cycles]
        puts "copy $copy from [format %.1f [expr {$t_ref * 1e9}]] ns: start [expr {$delay eq {} ? "none" : [format %.2f [expr {$delay * 1e9}]]}] ns, [dict get $check cycles] cycles, [dict get $check bad_cycles] bad"
        if {$t_ref == $tsupply} {
            set start $delay
        } else {
            set restart $delay
        }
    }
    lappend wrong $bad
    lappend starts $start
    lappend restarts $restart
}

# worst of the three noise draws
puts "wrong_mode = [measure::worst $wrong]"
if {{} in $starts || {} in $restarts || [measure::worst $wrong] > 0} {
    puts "ring not in its fundamental mode in every copy: no start-up figures"
    exit 0
}
puts [format "start_ns = %.3f" [expr {[measure::worst $starts] * 1e9}]]
puts [format "restart_ns = %.3f" [expr {[measure::worst $restarts] * 1e9}]]
