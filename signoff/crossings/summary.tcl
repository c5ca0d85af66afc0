# =============================================================================
# summary.tcl   Table of the crossing runs against their rows
# =============================================================================

package require Tcl 8.6

lassign $argv config out runs skipped

# figures shown for each bench, judged where a row names the corner
set shown {
    settle  {fraction counter_lock_periods f_vco_ghz}
    startup {start_ns wrong_mode}
    tune    {range_mhz fmax_ghz fneg_ghz}
    count   {errors}
    mc      {decision_errors handover_reads}
}

# =============================================================================
# Rows of the configuration
# =============================================================================

# A [[spec]] block's figure, min, max and corners, each on a line of its own.
# signoff sim --corner judges every row at the corner it is given, so its
# own verdicts in the logs are not used; a row is matched to its corners here.
proc read_rows {config} {
    set rows {}
    set row {}
    set stream [open $config]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [expr {$table eq "spec" ? {spec 1} : {}}]
        } elseif {[dict exists $row spec]
                  && [regexp {^\s*(name|figure|min|max|corners)\s*=\s*(.+?)\s*$} $line -> key value]} {
            if {$key eq "corners"} {
                set value [regexp -all -inline {[\w.+-]+} $value]
            } else {
                set value [string trim $value \"]
            }
            dict set row $key $value
        }
    }
    close $stream
    if {[dict size $row]} {
        lappend rows $row
    }
    return $rows
}

proc row_for {rows figure corner} {
    foreach row $rows {
        if {[dict get $row figure] eq $figure
            && (![dict exists $row corners] || $corner in [dict get $row corners])} {
            return $row
        }
    }
    return {}
}

# =============================================================================
# Logs
# =============================================================================

# signoff sim prints "BENCH CORNER: name=value, ..." for each run, with
# "low..high(sigma s)" over mismatch samples, and time adds "cpu_s = U S".
proc read_log {path bench} {
    set result {figures {} cpu "" fault ""}
    if {![file exists $path]} {
        return $result
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]*: (.*)$" $line -> words]} {
            foreach pair [split $words ,] {
                if {[regexp {^\s*(\w+)=(\S+)} $pair -> name value]} {
                    dict set result figures $name $value
                }
            }
            if {![dict size [dict get $result figures]]} {
                dict set result fault [string trim $words]
            }
        } elseif {[regexp {^cpu_s = ([0-9.]+) ([0-9.]+)} $line -> user system]} {
            dict set result cpu [format %.0f [expr {$user + $system}]]
        } elseif {[regexp {^SIGNOFF ERROR: (.*)$} $line -> words]} {
            dict set result fault $words
        }
    }
    return $result
}

# worst of a figure printed as one number or as a range over samples
proc worst {text row} {
    if {[regexp {^(-?[0-9.eE+-]+)\.\.(-?[0-9.eE+-]+)} $text -> low high]} {
        return [expr {[dict exists $row min] ? $low : $high}]
    }
    if {[string is double -strict $text]} {
        return $text
    }
    return ""
}

# =============================================================================
# Table
# =============================================================================

set rows    [read_rows $config]
set failed  0
set format  "%-30s %-22s %10s %12s %-10s %6s"
puts [format $format Run Figure Value Limit Status CPU_s]
puts [string repeat - 96]

foreach run $runs {
    lassign [split $run .] bench corner
    set log [read_log [file join $out $run.log] $bench]
    foreach figure [dict get $shown $bench] {
        set row   [row_for $rows $bench.$figure $corner]
        set limit -
        if {[dict exists $row max]} {
            set limit "<= [dict get $row max]"
        } elseif {[dict exists $row min]} {
            set limit ">= [dict get $row min]"
        }
        set value ""
        if {$run in $skipped} {
            set status "not run"
        } elseif {![dict exists $log figures $figure]} {
            set status "no figure"
        } else {
            set value [worst [dict get $log figures $figure] $row]
            if {$value eq ""} {
                set status "no figure"
            } elseif {![llength $row]} {
                set status shown
            } elseif {([dict exists $row max] && $value > [dict get $row max])
                      || ([dict exists $row min] && $value < [dict get $row min])} {
                set status missed
            } else {
                set status met
            }
        }
        if {$status ni {met shown}} {
            set failed 1
        }
        puts [format $format $run $figure $value $limit $status [dict get $log cpu]]
    }
    if {[dict get $log fault] ne "" && $run ni $skipped} {
        puts "    [dict get $log fault]"
    }
}

if {$failed} {
    puts "crossings: a run gave no figure or missed its row's limit"
    exit 1
}
