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
--corner CORNER --out build/crossings/RUN`, started by `make -j 3 crossings
CROSSINGS_SKIP=mc.fast_cold` on 2026-12-22 at the time given (UTC), with the
run named BENCH.CORNER. The settle and count runs simulate the drawn counter
core as extracted from build/layout/counter_core.gds (commit 67453e3) and
every other block on its schematic. The tune and startup benches contain no
drawn block. CPU is user plus system time of the whole `signoff sim`
command, from /usr/bin/time. A limit marked "none" is not judged there,
because its row names other corners.

=============================  =====  ====================  =======  =======  =======  ====
Run                            Start  Figure                Value    Limit    Status   CPU
=============================  =====  ====================  =======  =======  =======  ====
settle.sf_cold                 14:42  fraction (T)          0.3802   0.40     met      33 s
settle.sf_cold                 14:42  counter_lock_periods  2.77     2        missed   33 s
settle.sf_cold                 14:42  f_vco_ghz             0.9478   none              33 s
settle.sf_hot                  14:42  fraction (T)          0.3934   0.40     met      32 s
settle.sf_hot                  14:42  counter_lock_periods  2.69     2        missed   32 s
settle.sf_hot                  14:42  f_vco_ghz             0.9440   none              32 s
settle.fs_cold                 14:42  fraction (T)          0.3686   0.40     met      32 s
settle.fs_cold                 14:42  counter_lock_periods  5.18     2        missed   32 s
settle.fs_cold                 14:42  f_vco_ghz             0.9469   none              32 s
settle.fs_hot                  14:42  fraction (T)          0.3799   0.40     met      31 s
settle.fs_hot                  14:42  counter_lock_periods  0.94     2        met      31 s
settle.fs_hot                  14:42  f_vco_ghz             0.9318   none              31 s
settle.slow_cold_bcs.negative  14:42  fraction (T)          0.4355   0.40     missed   34 s
settle.slow_cold_bcs.negative  14:42  counter_lock_periods  9.65     2        missed   34 s
settle.slow_cold_bcs.negative  14:42  f_vco_ghz             0.8912   none              34 s
startup.sf_cold                14:42  start_ns              4.252    100      met      87 s
startup.sf_cold                14:42  wrong_mode            0        0        met      87 s
startup.fs_cold                14:43  start_ns              4.406    100      met      85 s
startup.fs_cold                14:43  wrong_mode            0        0        met      85 s
tune.sf_cold                   14:43  range_mhz             692.31   none              50 s
tune.sf_cold                   14:43  fmax_ghz              0.9534   1.8      met      50 s
tune.sf_cold                   14:43  fneg_ghz              1.0428   1.85     met      50 s
tune.sf_hot                    14:44  range_mhz             577.20   500 min  met      45 s
tune.sf_hot                    14:44  fmax_ghz              0.9490   1.8      met      45 s
tune.sf_hot                    14:44  fneg_ghz              1.0196   1.85     met      45 s
tune.fs_cold                   14:44  range_mhz             667.06   none              48 s
tune.fs_cold                   14:44  fmax_ghz              0.9512   1.8      met      48 s
tune.fs_cold                   14:44  fneg_ghz              1.0387   1.85     met      48 s
tune.fs_hot                    14:44  range_mhz             551.16   500 min  met      44 s
tune.fs_hot                    14:44  fmax_ghz              0.9360   1.8      met      44 s
tune.fs_hot                    14:44  fneg_ghz              1.0048   1.85     met      44 s
tune.slow_cold_bcs             14:44  range_mhz             613.26   none              56 s
tune.slow_cold_bcs             14:44  fmax_ghz              0.8139   1.8      met      56 s
tune.slow_cold_bcs             14:44  fneg_ghz              0.8964   1.85     met      56 s
tune.slow_hot_bcs              14:44  range_mhz             512.02   500 min  met      52 s
tune.slow_hot_bcs              14:44  fmax_ghz              0.8049   1.8      met      52 s
tune.slow_hot_bcs              14:44  fneg_ghz              0.8697   1.85     met      52 s
tune.fast_cold_wcs             14:45  range_mhz             716.09   none              31 s
tune.fast_cold_wcs             14:45  fmax_ghz              1.5479   1.8      met      31 s
tune.fast_cold_wcs             14:45  fneg_ghz              1.6325   1.85     met      31 s
count.sf_cold                  14:45  errors (63 readings)  0        0        met      53 s
count.sf_hot                   14:45  errors (63 readings)  0        0        met      56 s
count.fs_cold                  14:45  errors (63 readings)  0        0        met      53 s
count.fs_hot                   14:46  errors (63 readings)  0        0        met      56 s
mc.fast_cold                          decision_errors                0        not run
mc.fast_cold                          handover_reads                 1 min    not run
=============================  =====  ====================  =======  =======  =======  ====

The runs took 878 CPU seconds in all, about 5 minutes on three cores. Limits
are maxima unless marked min. The mc run at fast_cold (3 samples) is part of
the target but was not run, because benches/mc.sp was being rewritten.

3 Findings
----------

At ss with bcs passives, -40 C and -0.1 V input, bit 1 settles in 0.4222 T
(A) and 0.4355 T (B), over the 0.40 limit, with the ring at 0.891 GHz against
0.772 GHz at slow_cold with 0 V input. This is the case of design review finding 5. At the
sf and fs crossings the worst is 0.3934 T (sf_hot).

counter_powerup misses its 2-period limit at sf_cold, sf_hot, fs_cold and
slow_cold_bcs with -0.1 V. The same settle bench misses it at the locked
corners too, so the row fails on the drawn core and not only at crossings:
`signoff sim -j 1 signoff/phedgecount.toml settle --corner slow_cold` and
`--corner slow_hot`, run on 2026-12-22 at 14:49 and 14:50 UTC with --out
build/crossings/reference.settle.CORNER, gave 9.48 and 5.43 periods (32 and
30 CPU seconds), with fractions of 0.3800 and 0.3937 T.

For design review finding 23, bit 2 is the last bit to fall into step at sf.
In the settle runs it misses one toggle of A in the interval ending at
2.80 ns (sf_cold) and 2.71 ns (sf_hot), and one of B in that ending at
3.83 ns and 3.75 ns. From there to the end of the 30 ns window bits 1 to 4
count in step, and the count bench reads every one of its 63 instants in
step at sf and fs. The overlap of qb1 and qbb1 itself was not measured.
