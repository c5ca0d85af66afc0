# =============================================================================
# model.tcl   Model bench: block simulations, model runs and SNDR
# =============================================================================

source [file join [file dirname [info script]] model_bench.tcl]
source [file join [file dirname [info script]] slice_codes.tcl]

# Fit settings
# The floor is the accuracy of one tune step. Order top leaves the model's
# highest order, 8, for the fit one order above.
set floor   1e-4
set top     7
set agree   {0.1 0.4 0.7}
set codes_a_level 6

cd $folder

# =============================================================================
# Tuning curve
# =============================================================================

simulate model_tune benches/model_tune.sp
set table [measure::read_table model_tune]
set times [measure::column $table time]
set p [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(p$k)}]
set n [lmap k {0 1 2 3 4 5 6 7} {measure::column $table v(n$k)}]
set phase0 [measure::difference [lindex $p 0] [lindex $n 0]]

# The ring starts in the first level, which is measured from 10 ns on.
if {[catch {model::step_curve $times [measure::column $table v(src)] $p $n 17 10e-9 0.5e-9 2} steps]} {
    puts "tune run: $steps: no figure"
    exit 0
}
set us {}
set curve {}
foreach step $steps {
    lassign $step v f t0 t1
    set f [expr {$f / 1e9}]
    lappend us [model::normalised $v]
    lappend curve $f
    puts [format "f_%s_ghz = %.6f" [label $v] $f]
    if {abs($v - 0.4) < 1e-6} {
        set vtune [measure::time_average $times [measure::column $table v(vtune)] $t0 $t1]
        set slope [model::edge_slope $times $phase0 $t0 $t1]
    }
}

# residual of each order, and the order taken
for {set order 1} {$order <= $top} {incr order} {
    set worst [model::residual $us $curve [model::fit $us $curve $order]]
    puts [format "fit order %d: worst residual %.2f ppm" $order [expr {$worst * 1e6}]]
}
lassign [model::choose_order $us $curve $floor $top] order worst
puts "curve_order = $order"
puts [format "curve_residual_ppm = %.2f" [expr {$worst * 1e6}]]

# =============================================================================
# Jitter estimate
# =============================================================================

set text [simulate model_noise benches/model_noise.sp [list vtune_v [format %.6f $vtune]]]
set noise [logged $text onoise_total]
set jitter [model::period_jitter $noise $slope 16]
puts [format "vtune_mid_v = %.4f" $vtune]
puts [format "vswitch_v = %.4f" [logged $text vswitch]]
puts [format "cell_noise_uv = %.1f" [expr {$noise * 1e6}]]
puts [format "edge_slope_v_per_ns = %.3f" [expr {$slope * 1e-9}]]
puts "period jitter below is an estimate from .noise of one cell, 16 edges a period as a random walk"
puts [format "jitter_estimate_fs = %.1f" [expr {$jitter * 1e15}]]

# =============================================================================
# Transistor slice at three inputs
# =============================================================================

simulate model_slice benches/model_slice.sp
set table [measure::read_table model_slice]
set times [measure::column $table time]
lassign [slice_codes $table $vdd 0.0 [lindex $times end]] codes instants

# The clocked ring runs slower than the unclocked one that gives the curve,
# by an amount that depends on the input. The model's curve leaves this
# offset out, so its spread over the inputs is printed as the model's limit.
set clocked_phase0 [measure::difference [measure::column $table v(xs.p0)] [measure::column $table v(xs.n0)]]
set fitted [model::fit $us $curve $order]
set offsets {}

set transistor {}
set windows {}
foreach level [model::levels $times [measure::column $table v(src)] 20e-9] {
    lassign $level v t0 t1
    set t0 [expr {$t0 + 10e-9}]
    lappend windows [list $t0 $t1]

    # The ring is checked in each window, since its period changes at the
    # steps between them.
    if {![slice_ring_ok $table $t0 $t1 5]} {
        puts "ring out of fundamental order or stopped at [format %.2f $v] V: no figure"
        exit 0
    }
    set clocked [expr {[model::frequency $times $clocked_phase0 $t0 $t1 3] / 1e9}]
    set offset [expr {100.0 * ($clocked / [model::evaluate $fitted [model::normalised $v]] - 1.0)}]
    lappend offsets $offset
    puts [format "clocked_ghz_%s = %.5f" [label $v] $clocked]
    puts [format "clocked_offset_pct_%s = %.3f" [label $v] $offset]
    set taken [lmap code $codes pair $instants {
        if {[lindex $pair 0] < $t0 || [lindex $pair 1] > $t1} continue
        set code
    }]
    if {[llength $taken] != $codes_a_level} {
        puts "[llength $taken] codes at [format %.2f $v] V, $codes_a_level expected: no figure"
        exit 1
    }
    puts "codes at [format %.2f $v] V: [join $taken { }]"
    dict set transistor [format %.2f $v] [measure::mean $taken]
    puts [format "transistor_code_%s = %.4f" [label $v] [measure::mean $taken]]
}
if {[dict keys $transistor] ne [lmap v $agree {format %.2f $v}]} {
    puts "slice inputs [dict keys $transistor], $agree expected: no figure"
    exit 1
}
puts [format "clocked_offset_spread_pct = %.3f" \
          [expr {[tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets]}]]

# counter delays and the amplifiers' decision time
set level [expr {$vdd / 2.0}]
set clock [measure::difference [measure::column $table v(xs.n7)] [measure::column $table v(xs.p7)]]
set first {}
foreach half {a b} {
    lappend first {*}[lrange [model::delays $times $clock 0.0 [measure::column $table v(xs.q${half}1)] $level $windows] 0 0]
}
set bit1 [measure::mean $first]
set later {}
foreach bit {2 3 4} {
    set enable [measure::column $table v(xs.qb[expr {$bit - 1}])]
    foreach half {a b} {
        lappend later [lindex [model::delays $times $enable $level [measure::column $table v(xs.q$half$bit)] $level $windows] 0]
    }
}
set bit [measure::mean $later]
set pin [measure::column $table v(xs.xbank.clk0)]
set resolve [measure::worst [lmap k {0 1 2 3 4 5 6 7} {
    lindex [model::delays $times $pin $level [measure::column $table v(f$k)] $level $windows] 1
}] max]
puts [format "bit1_delay_ps = %.1f" [expr {$bit1 * 1e12}]]
puts [format "bit_delay_ps = %.1f" [expr {$bit * 1e12}]]
puts [format "resolve_ps = %.1f" [expr {$resolve * 1e12}]]

# =============================================================================
# Model
# =============================================================================

proc parameters {name coefficients} {
    global jitter bit1 bit resolve
    set channel [open $name w]
    puts $channel "# slice model parameters, written by benches/model.tcl"
    puts $channel "curve         [join [lmap c $coefficients {format %.12e $c}] { }]"
    puts $channel [format "jitter_fs     %.3f" [expr {$jitter * 1e15}]]
    puts $channel [format "bit1_delay_ps %.3f" [expr {$bit1 * 1e12}]]
    puts $channel [format "bit_delay_ps  %.3f" [expr {$bit * 1e12}]]
    puts $channel [format "resolve_ps    %.3f" [expr {$resolve * 1e12}]]
    puts $channel "aperture_ps   0"
    close $channel
}

proc run_model {arguments} {
    if {[catch {exec -ignorestderr vvp -n model_tb {*}$arguments 2>@1} text]} {
        puts "model run failed: $text"
        exit 1
    }
    return $text
}

set sources [concat [lsort [glob [file join $root model *.sv]]] [list [file join $root rtl readout.sv]]]
if {[catch {exec iverilog -g2012 -o model_tb -s model_tb {*}$sources 2>@1} message]} {
    puts "model does not compile: $message"
    exit 1
}

set orders [list $order [expr {$order - 1}] [expr {$order + 1}]]
foreach fit_order $orders {
    parameters params_$fit_order [model::fit $us $curve $fit_order]
}

# agreement with the transistors; both slices read the same file
set text [run_model [list +params_positive=params_$order +params_negative=params_$order \
                         +mode=agreement +agree=[join $agree ,]]]
set model {}
foreach v $agree {
    dict set model [format %.2f $v] [logged $text model_code_[label $v]]
}
puts [format "code_error_pct = %.3f" [model::code_error_pct $transistor $model]]

# SNDR of the matched pair at the order taken, one less and one more, each
# with the full cubic fitted to its own static transfer
foreach fit_order $orders name {sndr_db sndr_db_order_less sndr_db_order_more} {
    set text [run_model [list +params_positive=params_$fit_order +params_negative=params_$fit_order \
                             +mode=tone +out=difference_$fit_order]]
    lassign [model::static_transfer $text 17] vds ys others
    foreach line $others {
        puts "order $fit_order model: $line"
    }
    set coefficients [model::correction $ys $vds]
    puts "order $fit_order correction: [join [lmap c $coefficients {format %.6e $c}] { }],\
          worst residual [format %.3e [model::correction_residual $coefficients $ys $vds]] V"

    set channel [open difference_$fit_order]
    set difference [split [string trim [read $channel]] \n]
    close $channel
    set channel [open record_$fit_order w]
    foreach value [model::correct $coefficients $difference] {
        puts $channel [format %.9e $value]
    }
    close $channel

    set spectrum [expr {$fit_order == $order ? "spectrum.dat" : "spectrum_$fit_order.dat"}]
    if {[catch {exec env OPENBLAS_NUM_THREADS=1 python3 [file join $root benches sndr.py] record_$fit_order \
                    --fs 125e6 --bin 31 --band 2e6 --spectrum $spectrum 2>@1} result]} {
        puts "SNDR of the order-$fit_order record failed: $result"
        exit 1
    }
    puts "order $fit_order: $result"
    puts [format "%s = %.2f" $name [logged $result sndr_db]]
}
