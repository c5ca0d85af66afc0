# =============================================================================
# pair.tcl   Two mismatched slices, their model pair and its SNDR
# =============================================================================

source [file join [file dirname [info script]] model_bench.tcl]
source [file join [file dirname [info script]] slice_codes.tcl]

# Curve settings
# The floor is the accuracy of one tune step, as in the model bench. The
# first level is measured from 10 ns, once both rings have settled, and
# every other one from 0.5 ns after its edge, over two whole periods at
# least.
set floor   1e-4
set top     7
set levels  17
set start   10e-9
set settle  0.5e-9
set periods 2

# The delay slice is timed from 3 ns, once its counter counts in step
set slice_start 3e-9

set slices  {positive negative}
array set node_prefix {positive pos negative neg}

# =============================================================================
# Helpers
# =============================================================================

proc no_figure {message} {
    puts "$message: no figure"
    exit 1
}

proc write_record {name values} {
    set channel [open $name w]
    foreach value $values {
        puts $channel [format %.9e $value]
    }
    close $channel
}

cd $folder

# =============================================================================
# Tuning curves
# =============================================================================

simulate pair_tune benches/pair_tune.sp
set table [measure::read_table pair_tune]
set times [measure::column $table time]
set source [measure::column $table v(src)]

foreach slice $slices {
    set prefix $node_prefix($slice)
    set p [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(${prefix}_p$k)}]
    set n [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(${prefix}_n$k)}]
    if {[catch {model::step_curve $times $source $p $n $levels $start $settle $periods} steps]} {
        no_figure "$slice slice: $steps"
    }

    set us($slice) {}
    set curve($slice) {}
    foreach step $steps {
        lassign $step v f t0 t1
        set f [expr {$f / 1e9}]
        lappend us($slice) [model::normalised $v]
        lappend curve($slice) $f
        puts [format "%s_f_%s_ghz = %.6f" $slice [label $v] $f]

        # rail and edge slope at mid-scale for the jitter estimate
        if {abs($v - 0.4) < 1e-6} {
            set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]
            set vtune($slice) [measure::time_average $times [measure::column $table v(${prefix}_vtune)] $t0 $t1]
            set slope($slice) [model::edge_slope $times $phase0 $t0 $t1]
        }
    }
    if {![info exists slope($slice)]} {
        no_figure "$slice slice: no level at 0.4 V"
    }

    for {set order 1} {$order <= $top} {incr order} {
        set worst [model::residual $us($slice) $curve($slice) [model::fit $us($slice) $curve($slice) $order]]
        puts [format "%s fit order %d: worst residual %.2f ppm" $slice $order [expr {$worst * 1e6}]]
    }
    lassign [model::choose_order $us($slice) $curve($slice) $floor $top] curve_order($slice) worst
    puts "${slice}_curve_order = $curve_order($slice)"
    puts [format "%s_curve_residual_ppm = %.2f" $slice [expr {$worst * 1e6}]]
}

# =============================================================================
# Jitter estimates
# =============================================================================

# One delay cell at each slice's own rail, divided by that ring's own
# slope. The cell is the same instance, with the same draw, in both runs.
foreach slice $slices {
    set text [simulate pair_noise_$slice benches/model_noise.sp [list vtune_v [format %.6f $vtune($slice)]]]
    set noise [logged $text onoise_total]
    set jitter($slice) [model::period_jitter $noise $slope($slice) 16]
    puts [format "%s_vtune_mid_v = %.4f" $slice $vtune($slice)]
    puts [format "%s_cell_noise_uv = %.1f" $slice [expr {$noise * 1e6}]]
    puts [format "%s_edge_slope_v_per_ns = %.3f" $slice [expr {$slope($slice) * 1e-9}]]
}
puts "period jitter below is an estimate from .noise of one cell, 16 edges a period as a random walk"
foreach slice $slices {
    puts [format "%s_jitter_estimate_fs = %.1f" $slice [expr {$jitter($slice) * 1e15}]]
}

# =============================================================================
# Counter and amplifier delays
# =============================================================================

# One slice gives the delays to both. They set when the model's counter
# toggles and its decisions arrive, which moves no code.
simulate pair_slice benches/pair_slice.sp
set table [measure::read_table pair_slice]
set times [measure::column $table time]
set windows [list [list $slice_start [lindex $times end]]]
if {![slice_ring_ok $table $slice_start [lindex $times end] 10]} {
    no_figure "delay slice ring out of fundamental order or stopped"
}

set level [expr {$vdd / 2.0}]
set clock [measure::difference [measure::column $table v(xs.n7)] [measure::column $table v(xs.p7)]]
set first {}
foreach half {a b} {
    lappend first [lindex [model::delays $times $clock 0.0 [measure::column $table v(xs.q${half}1)] $level $windows] 0]
}
set later {}
foreach bit {2 3 4} {
    set enable [measure::column $table v(xs.qb[expr {$bit - 1}])]
    foreach half {a b} {
        lappend later [lindex [model::delays $times $enable $level [measure::column $table v(xs.q$half$bit)] $level $windows] 0]
    }
}
# The bank decides at three clock edges only, so the worst is taken over
# whichever phase outputs toggle.
lassign [model::worst_delay $times [measure::column $table v(xs.xbank.clk0)] $level \
             [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(f$k)}] $level $windows] resolve decisions
set bit1 [measure::mean $first]
set bit [measure::mean $later]
puts [format "bit1_delay_ps = %.1f" [expr {$bit1 * 1e12}]]
puts [format "bit_delay_ps = %.1f" [expr {$bit * 1e12}]]
puts [format "resolve_ps = %.1f" [expr {$resolve * 1e12}]]
puts "resolve_decisions = $decisions"

# =============================================================================
# Model pair
# =============================================================================

foreach slice $slices {
    set channel [open params_$slice w]
    puts $channel "# $slice slice model parameters, written by benches/pair.tcl"
    puts $channel "curve         [join [lmap c [model::fit $us($slice) $curve($slice) $curve_order($slice)] {format %.12e $c}] { }]"
    puts $channel [format "jitter_fs     %.3f" [expr {$jitter($slice) * 1e15}]]
    puts $channel [format "bit1_delay_ps %.3f" [expr {$bit1 * 1e12}]]
    puts $channel [format "bit_delay_ps  %.3f" [expr {$bit * 1e12}]]
    puts $channel [format "resolve_ps    %.3f" [expr {$resolve * 1e12}]]
    puts $channel "aperture_ps   0"
    close $channel
}

set sources [concat [lsort [glob [file join $root model *.sv]]] [list [file join $root rtl readout.sv]]]
if {[catch {exec iverilog -g2012 -o model_tb -s model_tb {*}$sources 2>@1} message]} {
    puts "model does not compile: $message"
    exit 1
}
if {[catch {exec -ignorestderr vvp -n model_tb +params_positive=params_positive \
                +params_negative=params_negative +mode=tone +out=record_difference 2>@1} text]} {
    puts "model run failed: $text"
    exit 1
}

lassign [model::static_transfer $text 17] vds ys others
foreach line $others {
    puts "model: $line"
}
foreach v $vds y $ys {
    if {abs($v) < 1e-9} {
        puts [format "offset_codes = %.4f" $y]
    }
}

# =============================================================================
# Correction and SNDR
# =============================================================================

# The full cubic fitted to this pair's static transfer gives sndr_db. The
# landed odd form b1 y + b3 y^3 is printed beside it.
set channel [open record_difference]
set difference [split [string trim [read $channel]] \n]
close $channel

foreach form {full odd} {
    set coefficients [model::correction $ys $vds [expr {$form eq "odd"}]]
    set residual [model::correction_residual $coefficients $ys $vds]
    puts "$form correction: [join [lmap c $coefficients {format %.6e $c}] { }], worst residual [format %.3e $residual] V"
    write_record record_$form [model::correct $coefficients $difference]
    if {[catch {exec env OPENBLAS_NUM_THREADS=1 python3 [file join $root benches sndr.py] record_$form \
                    --fs 125e6 --bin 31 --band 2e6 --harmonics 3 \
                    --spectrum spectrum_$form.dat 2>@1} result]} {
        puts "SNDR of the $form correction failed: $result"
        exit 1
    }
    foreach name {sndr_db hd2_dbc hd3_dbc} {
        set figure($form,$name) [logged $result $name]
    }
}

puts [format "hd2_odd_dbc = %.2f" $figure(odd,hd2_dbc)]
puts [format "hd3_odd_dbc = %.2f" $figure(odd,hd3_dbc)]
puts [format "sndr_odd_db = %.2f" $figure(odd,sndr_db)]
puts [format "hd2_dbc = %.2f" $figure(full,hd2_dbc)]
puts [format "hd3_dbc = %.2f" $figure(full,hd3_dbc)]
puts [format "sndr_db = %.2f" $figure(full,sndr_db)]

# =============================================================================
# Run time
# =============================================================================

# CPU of this run, with every simulation and script that it waited for,
# from the process's own record (Linux)
set channel [open /proc/[pid]/stat]
set stat [read $channel]
close $channel
lassign [lrange [string range $stat [expr {[string last ")" $stat] + 2}] end] 11 14] user system children_user children_system
puts [format "run_cpu_s = %.1f" [expr {($user + $system + $children_user + $children_system) / double([exec getconf CLK_TCK])}]]
