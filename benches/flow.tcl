# =============================================================================
# flow.tcl   Figures of the readout's flow from its reports
# =============================================================================

package require Tcl 8.6

namespace eval flow {
    variable stage ihp-sg13g2/readout/base
}

# =============================================================================
# Readers
# =============================================================================

proc flow::path {work kind name} {
    variable stage
    set file [file join $work $kind $stage $name]
    if {![file isfile $file]} { error "$kind/$stage/$name is missing" }
    return $file
}

proc flow::slurp {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# ORFS writes its metrics as one flat JSON object, a key on each line. Any
# other line makes the whole file unreadable. A key written twice is kept
# only while both values agree, because the report's power keys repeat once
# for each corner.
proc flow::metrics {file} {
    set lines [split [string trim [slurp $file]] \n]
    if {[llength $lines] < 2 || [lindex $lines 0] ne "\{" || [lindex $lines end] ne "\}"} {
        error "[file tail $file] is not a JSON object"
    }
    set values {}
    set clashes {}
    set last [expr {[llength $lines] - 3}]
    set index 0
    foreach line [lrange $lines 1 end-1] {
        if {![regexp {^\s*"([^"\\]+)"\s*:\s*("[^"\\]*"|[-+0-9.eE]+|true|false|null)\s*(,?)\s*$} \
                  $line -> key value comma]} {
            error "[file tail $file]: unreadable line \"[string trim $line]\""
        }
        if {($comma eq ",") != ($index < $last)} {
            error "[file tail $file]: misplaced comma at \"[string trim $line]\""
        }
        if {[dict exists $values $key] && [dict get $values $key] ne $value} {
            lappend clashes $key
        }
        dict set values $key $value
        incr index
    }
    foreach key $clashes { dict set values $key {} }
    return $values
}

proc flow::number {values key file} {
    if {![dict exists $values $key]} { error "[file tail $file] has no $key" }
    set value [dict get $values $key]
    if {$value eq ""} { error "[file tail $file] gives $key twice with different values" }
    if {![string is double -strict $value]} { error "[file tail $file]: $key is \"$value\"" }
    return $value
}

proc flow::count {values key file} {
    set value [number $values $key $file]
    if {![string is entier -strict $value] || $value < 0} {
        error "[file tail $file]: $key is \"$value\", not a count"
    }
    return $value
}

# Commands of the final SDC, each as its words split at white space
proc flow::sdc_commands {file name} {
    set found {}
    foreach line [split [slurp $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $name} { lappend found $words }
    }
    return $found
}

# =============================================================================
# Figures
# =============================================================================

# A slack with no path behind it comes back as about 1e30
proc flow::slack {work side} {
    set file [path $work logs 6_report.json]
    set value [number [metrics $file] finish__timing__${side}__ws $file]
    if {abs($value) > 1e3} { error "$side slack of $value ns times no path" }
    return $value
}

# The router's last DRC count and the antenna check after it. A clean report
# is an empty file, so only its presence tells that the check ran.
proc flow::violations {work} {
    set file     [path $work logs 5_2_route.json]
    set drc      [path $work reports 5_route_drc.rpt]
    set antennas [path $work reports drt_antennas.log]
    path $work logs 6_report.json

    set values  [metrics $file]
    set routing [count $values detailedroute__route__drc_errors $file]
    set antenna [count $values detailedroute__antenna__violating__nets $file]

    set listed [regexp -all -line {^\s*violation type:} [slurp $drc]]
    if {$listed == 0 && [file size $drc] > 0} {
        error "[file tail $drc] is not empty but lists no violation"
    }
    if {$antenna == 0 && [file size $antennas] > 0} {
        error "[file tail $antennas] is not empty while [file tail $file] counts no antenna violation"
    }
    return [expr {max($routing, $listed) + $antenna}]
}

proc flow::period {work} {
    set file [path $work results 6_final.sdc]
    set clocks [sdc_commands $file create_clock]
    if {[llength $clocks] != 1} { error "[file tail $file] has [llength $clocks] clocks, not one" }
    set words [lindex $clocks 0]
    set index [lsearch -exact $words -period]
    set value [lindex $words $index+1]
    if {$index < 0 || ![string is double -strict $value] || $value <= 0} {
        error "[file tail $file]: no period in \"$words\""
    }
    return $value
}

# The final SDC is written by OpenSTA from the derates it timed with. The
# figure is the smaller of the early and late margins, and must be there for
# cells and nets alike. A derate named without -cell_delay, -net_delay or
# -cell_check covers both.
proc flow::derate {work} {
    set file [path $work results 6_final.sdc]
    set margins {}
    foreach words [sdc_commands $file set_timing_derate] {
        set side  {}
        set types {}
        set value {}
        foreach word [lrange $words 1 end] {
            switch -- $word {
                -early      { set side early }
                -late       { set side late }
                -cell_delay { lappend types cell }
                -net_delay  { lappend types net }
                -cell_check { lappend types check }
                -data - -clock - -rise - -fall {}
                default {
                    if {$value eq "" && [string is double -strict $word]} { set value $word }
                }
            }
        }
        if {$side eq "" || $value eq ""} { error "[file tail $file]: unreadable derate \"$words\"" }
        if {![llength $types]} { set types {cell net} }
        set margin [expr {$side eq "early" ? 1.0 - $value : $value - 1.0}]
        foreach type $types {
            set key $side,$type
            if {![dict exists $margins $key] || $margin < [dict get $margins $key]} {
                dict set margins $key $margin
            }
        }
    }
    foreach key {early,cell late,cell early,net late,net} {
        if {![dict exists $margins $key]} { error "[file tail $file] sets no [split $key ,] derate" }
    }
    set least [tcl::mathfunc::min {*}[lmap key {early,cell late,cell early,net late,net} {dict get $margins $key}]]
    return [expr {100.0 * $least}]
}

# Die area, and the standard cells' area without fillers
proc flow::area {work key} {
    set file [path $work logs 6_report.json]
    return [number [metrics $file] $key $file]
}

# report_power gives watts at each corner, at OpenSTA's default activity
proc flow::power {work corner} {
    set file [path $work reports 6_finish.rpt]
    set current {}
    set total {}
    set section 0
    set watts 0
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\S+ (report_\S+)} $line -> command]} { set section [expr {$command eq "report_power"}] }
        if {!$section} continue
        if {[string match "*Power (Watts)*" $line]} { set watts 1 }
        if {[regexp {^Corner:\s*(\S+)} $line -> current]} continue
        if {$current eq $corner && [regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage sum]} {
            if {$total ne ""} { error "[file tail $file] gives two power totals at $corner" }
            if {![string is double -strict $sum]} { error "[file tail $file]: power total \"$sum\" at $corner" }
            set total $sum
        }
    }
    if {$total eq ""} { error "[file tail $file] has no power total at $corner" }
    if {!$watts} { error "[file tail $file] gives power in no unit that is known here" }
    return [expr {1e3 * $total}]
}

proc flow::power_worst {work} {
    return [expr {max([power $work slow], [power $work fast])}]
}

# =============================================================================
# Main
# =============================================================================

proc flow::main {work} {
    set failed 0
    foreach {name format reader} {
        setup_slack_ns  %s   {slack setup}
        hold_slack_ns   %s   {slack hold}
        violations      %d   {violations}
        period_ns       %s   {period}
        derate_pct      %.2f {derate}
        area_um2        %s   {area finish__design__die__area}
        cell_area_um2   %s   {area finish__design__instance__area__stdcell}
        power_slow_mw   %.4f {power slow}
        power_fast_mw   %.4f {power fast}
        power_mw        %.4f {power_worst}
    } {
        set arguments [lassign $reader command]
        if {[catch {$command $work {*}$arguments} value]} {
            puts stderr "flow: no $name: $value"
            set failed 1
            continue
        }
        puts "$name = [format $format $value]"
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/flow.tcl WORK_FOLDER"
        exit 2
    }
    exit [flow::main [lindex $argv 0]]
}
