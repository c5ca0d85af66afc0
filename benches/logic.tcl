# =============================================================================
# logic.tcl   Readout testbench around the slice model in Icarus
# =============================================================================

# Usage: tclsh benches/logic.tcl ?-readout FILE? ?-dir DIR?
# Prints the summed figures of both runs, or nothing and exits 1 when the
# compilation or a run fails.

set readout rtl/readout.sv
set dir     [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
foreach {option value} $argv {
    switch -- $option {
        -readout { set readout $value }
        -dir     { set dir $value }
        default  { puts stderr "logic.tcl: unknown option $option"; exit 1 }
    }
}

set runs {
    tests/cases/model/logic.params
    tests/cases/model/logic_wide.params
}
set figures {codes_checked bubbles counter_random reset_trials reset_failures failures unknown_outputs}

# =============================================================================
# Compile
# =============================================================================

file mkdir $dir
set object [file join $dir logic_tb]
if {[catch {exec iverilog -g2012 -Wall -o $object benches/logic_tb.sv \
                model/slice_model.sv $readout 2>@1} message]} {
    puts stderr "logic.tcl: compilation failed\n$message"
    exit 1
}

# =============================================================================
# Runs
# =============================================================================

foreach name $figures {
    set total($name) 0
}

foreach params $runs {
    if {[catch {exec vvp -n $object +params=$params 2>@1} output]} {
        puts stderr "logic.tcl: run with $params failed\n$output"
        exit 1
    }

    # Every line is a figure, a listed failure or the end marker
    unset -nocomplain seen
    set finished 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value] && $name in $figures} {
            if {[info exists seen($name)]} {
                puts stderr "logic.tcl: $name printed twice by the run with $params"
                exit 1
            }
            set seen($name) $value
        } elseif {[regexp {^(FAIL|UNKNOWN) at } $line]} {
            lappend messages "$params: $line"
        } elseif {$line eq "logic_tb finished"} {
            set finished 1
        } elseif {$line ne ""} {
            puts stderr "logic.tcl: unexpected line from the run with $params: $line"
            exit 1
        }
    }
    if {!$finished} {
        puts stderr "logic.tcl: the run with $params did not finish"
        exit 1
    }
    foreach name $figures {
        if {![info exists seen($name)]} {
            puts stderr "logic.tcl: the run with $params printed no $name"
            exit 1
        }
        incr total($name) $seen($name)
    }
}

# =============================================================================
# Figures
# =============================================================================

if {[info exists messages]} {
    puts [join $messages \n]
}
foreach name $figures {
    puts "$name = $total($name)"
}
