# =============================================================================
# logic_test.tcl   Tests of the logic bench, reset test and slice model
# =============================================================================

package require Tcl 8.6
package require tcltest 2
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/logic/cases

# Cases listed here are known misses: printed, but they do not fail the run
set known_misses {}

# =============================================================================
# Helpers
# =============================================================================

# Copy of rtl/ and model/ under the case's folder, with its patch applied
proc patched_copy {name} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir $copy
    file copy rtl model $copy
    if {[catch {exec patch -p1 -s -d $copy < tests/cases/logic/$name.patch} message]} {
        error "patch $name does not apply: $message"
    }
    return $copy
}

# Runs the logic bench and returns {exit figures}, figures as a dict
proc logic_bench {readout dir} {
    set code [catch {exec tclsh benches/logic.tcl -readout $readout -dir $dir 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $code $figures]
}

# Mean codes of the model bench in agreement mode, keyed by label
proc agreement {model_dir params} {
    set dir [file join $::work agreement_[file tail $model_dir]]
    file mkdir $dir
    exec iverilog -g2012 -o $dir/model_tb $model_dir/model_tb.sv \
        $model_dir/pair_model.sv $model_dir/slice_model.sv rtl/readout.sv
    set output [exec vvp -n $dir/model_tb +params=$params +mode=agreement 2>@1]
    set means {}
    foreach line [split $output \n] {
        if {[regexp {^model_code_(\w+) = (\S+)$} $line -> label value]} {
            dict set means $label $value
        }
    }
    return $means
}

# Nominal curve of tests/cases/model/nominal.params as a code at 125 MS/s
proc nominal_code {v} {
    set u [expr {($v - 0.4) / 0.4}]
    set f [expr {0.87 - 0.31 * $u + 0.02 * $u ** 2 - 0.005 * $u ** 3}]
    return [expr {16.0 * $f / 0.125}]
}

proc within {means tolerance} {
    foreach {label v} {0p10 0.1 0p40 0.4 0p70 0.7} {
        if {![dict exists $means $label]} {
            return "no mean at $v V"
        }
        set error [expr {[dict get $means $label] - [nominal_code $v]}]
        if {abs($error) > $tolerance} {
            return [format "%.4f codes off at %s V" $error $v]
        }
    }
    return ok
}

proc outcome {name caught} {
    if {$name in $::known_misses} {
        puts "known miss: $name [expr {$caught ? {is now caught} : {still missed}}]"
        return expected
    }
    return [expr {$caught ? "expected" : "missed"}]
}

# =============================================================================
# Logic bench
# =============================================================================

test logic-clean {clean readout: no failure, no unknown bit, codes and bubbles checked} -body {
    lassign [logic_bench rtl/readout.sv $work/clean] code figures
    list $code [dict get $figures failures] [dict get $figures unknown_outputs] \
        [expr {[dict get $figures codes_checked] > 0}] [expr {[dict get $figures bubbles] > 0}]
} -result {0 0 0 1 1}

test logic-reset-one-sample {code released after one sample fails the reset test} -body {
    set copy [patched_copy reset_one_sample]
    lassign [logic_bench $copy/rtl/readout.sv $copy/build] code figures
    outcome reset_one_sample [expr {$code == 0 && [dict get $figures reset_failures] > 0}]
} -result expected

test logic-reset-code-kept {code left out of reset gives unknown output bits} -body {
    set copy [patched_copy reset_code_kept]
    lassign [logic_bench $copy/rtl/readout.sv $copy/build] code figures
    outcome reset_code_kept [expr {$code == 0 && [dict get $figures unknown_outputs] > 0}]
} -result expected

test logic-no-compile {a readout that does not compile gives exit 1 and no figure} -body {
    set copy [patched_copy missing_semicolon]
    lassign [logic_bench $copy/rtl/readout.sv $copy/build] code figures
    outcome missing_semicolon [expr {$code != 0 && [dict size $figures] == 0}]
} -result expected

# =============================================================================
# Slice model
# =============================================================================

# 256 averaged codes are (s256 - s0)/256, within 1/256 code of 16 f / f_s
test model-agreement {mean codes of the nominal model at 0.1, 0.4 and 0.7 V} -body {
    within [agreement model tests/cases/model/nominal.params] 0.01
} -result ok

test model-fifteen-edges {a ring of 15 edges a period fails the agreement test} -body {
    set copy [patched_copy model_fifteen_edges]
    set result [within [agreement $copy/model tests/cases/model/nominal.params] 0.01]
    outcome model_fifteen_edges [expr {$result ne "ok"}]
} -result expected

test model-missing-key {a parameter file without aperture_ps stops the model} -body {
    set dir $work/agreement_model
    list [catch {exec vvp -n $dir/model_tb +params=tests/cases/model/no_aperture.params \
                     +mode=agreement 2>@1} output] [string match {*no aperture_ps*} $output]
} -result {1 1}

test model-missing-file {a missing parameter file stops the model} -body {
    set dir $work/agreement_model
    list [catch {exec vvp -n $dir/model_tb +params=$work/none.params +mode=agreement 2>@1} output] \
        [string match {*cannot open*} $output]
} -result {1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
