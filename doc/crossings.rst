Crossing corners
================

The locked corners hold the MOS, resistor, capacitor and bipolar corners
together. The crossings below split them: sf and fs at 1.08 V at both
temperature ends, ss with bcs passives, where the ring runs fast while the
latches stay slow, and ff with wcs passives for the tuning curve. They run
outside CI with `make -j 3 crossings`, which uses
signoff/crossings/crossings.toml, keeps each run's log and folder under
build/crossings/, prints a table and fails if any run gave no figure or a
figure outside the limit of its row.

1 Conditions
------------

The crossing corners are listed below. Passives not named are typical.

=============  =======  ======  ===========  =============
Corner         Process  Supply  Temperature  res, cap, hbt
=============  =======  ======  ===========  =============
sf_cold        sf       1.08 V  -40 C        typical
sf_hot         sf       1.08 V  125 C        typical
fs_cold        fs       1.08 V  -40 C        typical
fs_hot         fs       1.08 V  125 C        typical
slow_cold_bcs  ss       1.08 V  -40 C        bcs
slow_hot_bcs   ss       1.08 V  125 C        bcs
fast_cold_wcs  ff       1.32 V  -40 C        wcs
fast_cold      ff       1.32 V  -40 C        bcs
=============  =======  ======  ===========  =============

The settle deck takes its input from a fixed 0 V source and has no
parameter for it, so the run settle.slow_cold_bcs.negative adds a current of
-0.1 V / 500 ohm at vin through signoff/crossings/source_negative.sp
(-D source=negative). Behind the bench's 500 ohm source this equals a -0.1 V
source. Copies of that run's deck, cut to 4 ns, gave vin = -12.029 mV both
with the current and with the source itself set to -0.1 V.

The count bench is driven at fdrive, the tune bench's frequency at -0.1 V
rounded up (1.05, 1.02, 1.04 and 1.01 GHz at sf_cold, sf_hot, fs_cold and
fs_hot).

2 Results
---------

Every run below is `signoff sim -j 1 signoff/crossings/crossings.toml BENCH
--corner CORNER --out build/crossings/RUN`, started by make crossings on
2026-12-22, with the run named BENCH.CORNER. The tune and startup runs
(14:42 to 14:45 UTC) contain no drawn block and did not change with the
counter core. The settle, count and mc runs (16:36 to 16:42 UTC) simulate
the drawn counter core of commit fdf2aa2 as extracted from
build/layout/counter_core.gds, and every other block on its schematic. The
mc run centres its instants 15 ps before the crossing (--at
flip=-15e-12), where the phase-0 amplifier flips at fast_cold. CPU is user
plus system time of the whole `signoff sim` command, from /usr/bin/time. A
limit marked "none" is not judged there, because its row names other
corners.

=============================  ====================  =======  =======  =======  =====
Run                            Figure                Value    Limit    Status   CPU
=============================  ====================  =======  =======  =======  =====
settle.sf_cold                 fraction (T)          0.3387   0.40     met      46 s
settle.sf_cold                 counter_lock_periods  0.03     2        met      46 s
settle.sf_cold                 f_vco_ghz             0.9475   none              46 s
settle.sf_hot                  fraction (T)          0.3545   0.40     met      40 s
settle.sf_hot                  counter_lock_periods  0.94     2        met      40 s
settle.sf_hot                  f_vco_ghz             0.9433   none              40 s
settle.fs_cold                 fraction (T)          0.3301   0.40     met      44 s
settle.fs_cold                 counter_lock_periods  0.04     2        met      44 s
settle.fs_cold                 f_vco_ghz             0.9462   none              44 s
settle.fs_hot                  fraction (T)          0.3418   0.40     met      36 s
settle.fs_hot                  counter_lock_periods  0.94     2        met      36 s
settle.fs_hot                  f_vco_ghz             0.9308   none              36 s
settle.slow_cold_bcs.negative  fraction (T)          0.3882   0.40     met      36 s
settle.slow_cold_bcs.negative  counter_lock_periods  0.10     2        met      36 s
settle.slow_cold_bcs.negative  f_vco_ghz             0.8908   none              36 s
startup.sf_cold                start_ns              4.252    100      met      87 s
startup.sf_cold                wrong_mode            0        0        met      87 s
startup.fs_cold                start_ns              4.406    100      met      85 s
startup.fs_cold                wrong_mode            0        0        met      85 s
tune.sf_cold                   range_mhz             692.31   none              50 s
tune.sf_cold                   fmax_ghz              0.9534   1.8      met      50 s
tune.sf_cold                   fneg_ghz              1.0428   1.85     met      50 s
tune.sf_hot                    range_mhz             577.20   500 min  met      45 s
tune.sf_hot                    fmax_ghz              0.9490   1.8      met      45 s
tune.sf_hot                    fneg_ghz              1.0196   1.85     met      45 s
tune.fs_cold                   range_mhz             667.06   none              48 s
tune.fs_cold                   fmax_ghz              0.9512   1.8      met      48 s
tune.fs_cold                   fneg_ghz              1.0387   1.85     met      48 s
tune.fs_hot                    range_mhz             551.16   500 min  met      44 s
tune.fs_hot                    fmax_ghz              0.9360   1.8      met      44 s
tune.fs_hot                    fneg_ghz              1.0048   1.85     met      44 s
tune.slow_cold_bcs             range_mhz             613.26   none              56 s
tune.slow_cold_bcs             fmax_ghz              0.8139   1.8      met      56 s
tune.slow_cold_bcs             fneg_ghz              0.8964   1.85     met      56 s
tune.slow_hot_bcs              range_mhz             512.02   500 min  met      52 s
tune.slow_hot_bcs              fmax_ghz              0.8049   1.8      met      52 s
tune.slow_hot_bcs              fneg_ghz              0.8697   1.85     met      52 s
tune.fast_cold_wcs             range_mhz             716.09   none              31 s
tune.fast_cold_wcs             fmax_ghz              1.5479   1.8      met      31 s
tune.fast_cold_wcs             fneg_ghz              1.6325   1.85     met      31 s
count.sf_cold                  errors (63 readings)  0        0        met      59 s
count.sf_hot                   errors (63 readings)  0        0        met      60 s
count.fs_cold                  errors (63 readings)  0        0        met      61 s
count.fs_hot                   errors (63 readings)  0        0        met      62 s
mc.fast_cold                   decision_errors       0        0        met      297 s
mc.fast_cold                   handover_reads        2        1 min    met      297 s
=============================  ====================  =======  =======  =======  =====

The runs took about 1950 CPU seconds in all. Limits are maxima unless
marked min.

3 Findings
----------

Every crossing meets its row. The closest is bit 1's settling at ss with
bcs passives, -40 C and -0.1 V input, the case of design review finding 5:
0.3882 T against 0.40, with the ring at 0.891 GHz against about 0.77 GHz at
slow_cold with 0 V input. At the sf and fs crossings the worst is 0.3545 T
(sf_hot). On the earlier cores the same runs had missed: 0.4355 T there
before the core's wiring was reworked (doc/failures.rst, failure 20), with
counter_powerup missed at sf_cold, sf_hot and fs_cold (2.69 to 5.18
periods), and 0.4043 T after it, before the latch repair of failure 21.

For design review finding 23, bit 2 was the last bit to fall into step at
sf in the runs on the first drawn core, missing one toggle of A up to 2.8 ns
and one of B up to 3.8 ns after the start. In the present runs the whole
counter is in step within 0.03 periods at sf_cold and 0.94 at sf_hot, and
the count bench reads every one of its 63 instants in step at sf and fs.
The overlap of qb1 and qbb1 itself was not measured.

At fast_cold the phase-0 amplifier flips 12 to 24 ps before the crossing,
and the counter holds its old state 90 to 95 ps after the latest instant
that read the old phase 0, over three mismatch samples with no decision
error. A first run, whose ideal latches on phases 1 to 7 still sampled 58 ps
after the pin as at the slow corners, scored one sample two codes off; with
the latches at the planned centre it scores none.
