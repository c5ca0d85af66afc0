phedgecount: coarse-fine VCO-ADC slice, IHP SG13G2
==================================================

Datasheet draft. Every figure names the bench and corner that made it, on
the schematic with estimated wire loads. The frequency plan of section 3
comes from the runs of 2026-12-21, and sections 5 and 6 from those of
2026-12-22, after the integration settings of section 6 were changed. No
block is drawn yet.

1 Design
--------

The input, through its 500 ohm source, sets the bottom rail (vtune) of an
eight-stage feed-forward ring through a two-resistor network. A higher input
raises vtune, lowers the voltage across the ring and slows it. Sixteen
StrongARM sense amplifiers, clocked at 125 MHz, sample the eight
differential phases and the eight outputs of a double connected 4-bit
counter. Counter A toggles on the rising edge of buffered phase 0 and counter
B copies it on the falling edge; the sampled phase 0 selects bit 1 from A or
B, and each selected bit selects the next (Design of power-efficient
VCO-ADCs using coarse-fine readout structures, sections 2.4 and 3.3). The
readout forms s = 16C + F and outputs d(k) = s(k) - s(k-1) modulo 256, which
is 16 f_VCO / f_s.

The slice's pins are listed in the table below.

======  =========  ==========================================================
Pin     Direction  Function
======  =========  ==========================================================
vin     in         signal input, 0 to 0.8 V full scale, through 500 ohm
clk     in         sampling clock, 125 MHz
f0-f7   out        latched ring phases, to the readout
ca1-4   out        latched bits of counter A
cb1-4   out        latched bits of counter B
vdd     supply     1.08 to 1.32 V
vss     supply     ground and substrate
======  =========  ==========================================================

2 Conditions
------------

The corners below are those of the sign-off. Resistor, capacitor and
bipolar corners move with the MOS corner.

=========  =======  ======  ===========  ===========
Corner     Process  Supply  Temperature  res, cap
=========  =======  ======  ===========  ===========
tt         tt       1.20 V  27 C         typical
slow_hot   ss       1.08 V  125 C        wcs
slow_cold  ss       1.08 V  -40 C        wcs
fast_cold  ff       1.32 V  -40 C        bcs
=========  =======  ======  ===========  ===========

3 Frequency plan
----------------

The ring's current against a forced bottom rail was simulated at each corner
with its real loads (ringchar bench), and the network's load lines were laid
across it by hand with the locked resistor corners and the fixed 500 ohm
source (doc/figures/loadline.png, made by doc/figures/loadline.tcl). The
ring's NMOS bulk sits on the substrate, so the curves include the body
effect.

.. image:: figures/loadline.png

The chosen values are listed below.

=================  ========================================================
Item               Value
=================  ========================================================
Rconn              300 ohm of rppd (2 x 2.04 um) plus the 500 ohm source
Rgnd               400 ohm of rppd (2 x 2.82 um)
ring main pair     NMOS 0.6 / 0.18 um, PMOS 1.2 / 0.18 um
ring feed-forward  NMOS 0.3 / 0.18 um, PMOS 0.6 / 0.18 um
ring latch pair    NMOS 0.15 / 0.18 um, PMOS 0.3 / 0.18 um
=================  ========================================================

The load lines predict the operating points below, and the tune bench, with
the whole slice as load and the clock running, measured the last two
columns (doc/figures/tuning.png, made by doc/figures/tuning.tcl from the
tune bench's figures).

.. image:: figures/tuning.png

=========  =================  =================  =========  =========
Corner     f(0 V), lines      f(0.8 V), lines    f(0 V)     f(0.8 V)
=========  =================  =================  =========  =========
slow_hot   0.708 GHz          0.334 GHz          0.716 GHz  0.339 GHz
slow_cold  0.760 GHz          0.280 GHz          0.768 GHz  0.281 GHz
fast_cold  1.514 GHz          1.019 GHz          1.535 GHz  1.029 GHz
tt         -                  -                  1.074 GHz  0.619 GHz
=========  =================  =================  =========  =========

The tune bench agrees with the lines within 1.4%. The lines' curves were
taken with stand-ins for the amplifiers' input devices and the counter
buffer, and without the kickback of clocked amplifiers.

The network was first sized for the tuning range (Rconn 1.6 kohm with the
source, Rgnd 1.0 kohm, 0.13 um ring devices), which gave 560 MHz at
slow_hot and 1.62 GHz at fast_cold. That ring did not start at slow_cold
with a 0.8 V input (doc/failures.rst, failure 1): a stopped ring sits at
its symmetric DC point, which there lies below threshold for every device,
and noise cannot start it within microseconds. A stopped ring at slow_cold
must keep its rail near 0.28 V or below, which bounds the network gain at
0.35. With that bound the tuning range at slow_hot is 378 MHz, short of the
500 MHz row; the row stands open with this analysis (design review finding
11). The plan's budget of 200 MHz at 0.8 V is kept at every corner (281 MHz
at slow_cold), and V_ring at 0.8 V stays at 0.78 V or more.

4 Blocks
--------

The blocks and their budgets are listed below. Sizes and their reasons are
beside each device in spice/.

=============  ================================================  ==========
Block          Content                                           Budget
=============  ================================================  ==========
tune_net       Rconn and Rgnd, rppd                              -
delay_cell     main, feed-forward and latch pairs, L 0.18 um     -
ring8          eight cells crossed at the loop end, dummy loads  0.50 mW
cc_buffer      NMOS inputs, cross-coupled PMOS load              0.25 mW
gated_latch    gated NAND latch                                  (with
counter4       double connected counter of eight latches         buffer)
sense_amp      StrongARM with NAND SR latch                      0.30 mW
clock_driver   two inverters for sixteen clock pins              (bank)
=============  ================================================  ==========

5 Results
---------

The figures below come from `signoff sim signoff/phedgecount.toml BENCH
--corner ...` runs of 2026-12-22, one for each bench at each corner that
its rows name (mc with --samples 20), on the schematic. CI's `signoff run`
repeats them.

The first table gives the whole-slice and ring figures by corner.

======================  =======  ========  =========  =========  ==========
Figure                  tt       slow_hot  slow_cold  fast_cold  Bench
======================  =======  ========  =========  =========  ==========
slips over the ramp     0        0         0          0          ramp
first, last code        137, 80  91, 44    98, 37     194, 132   ramp
f at -0.1 V (GHz)       1.129    0.762     0.830      1.594      tune
f at 0 V (GHz)          1.074    0.716     0.768      1.534      tune
f at 0.8 V (GHz)        0.619    0.339     0.281      1.029      tune
tuning range (MHz)      455.0    377.5     486.7      505.6      tune
ring voltage, 0.8 V in  0.892 V  0.782 V   0.788 V    0.990 V    tune
start-up (ns)           1.92     4.13      26.6       0.88       startup
restart (ns)            1.41     2.72      3.13       0.83       startup
cycles out of order     0        0         0          0          startup
======================  =======  ========  =========  =========  ==========

At tt with 0.4 V input the ring runs at 0.849 GHz; the mean of sixteen codes
is 108.69 against 108.65 expected (code error 0.035), and the slice draws
0.488 mW from vdd (dc bench). The startup bench's noise currents, sized from
.noise at the symmetric operating point, have a standard deviation of 0.43,
0.17, 0.022 and 1.04 uA at tt, slow_hot, slow_cold and fast_cold over a
20 ps update; this is an estimate, since devices are silent in transient.

The counter figures at the slow corners, with a 0 V input, are listed below.
The mc figures are the spread over 20 mismatch samples. In each sample
sixteen instants fall on alternate rising and falling phase-0 crossings:
four on each kind sweep the amplifier's clock pin from 0.175 T before the
crossing to 0.125 T after it, and four more split the step in which the
phase-0 amplifier's reading changed, as found by an earlier pass of the same
sample.

================================  ==================  ==================  =======
Figure                            slow_hot            slow_cold           Bench
================================  ==================  ==================  =======
ring frequency                    0.717 GHz           0.769 GHz           settle
bit-1 settling, A1 / B1 (T)       0.260 / 0.286       0.272 / 0.296       settle
decision errors, 20 x 16          0                   0                   mc
fewest readings of one kind       4                   3                   mc
amplifier flip, rising (ps)       -56.6 to -50.9      -53.6 to -50.7      mc
amplifier flip, falling (ps)      -64.9 to -58.9      -58.6 to -55.3      mc
least hold after an old reading   281.7 ps            289.1 ps            mc
================================  ==================  ==================  =======

The flip is the offset of the phase-0 amplifier's clock pin from the phase-0
crossing at which its reading changes from the old level to the new, negative
when the pin leads. The hold is the time from an instant that read the old
phase 0 until the counter that its crossing toggles leaves 90% of its old
level; such a sample selects that counter.

6 Simulation settings and CPU time
----------------------------------

Every transient uses trapezoidal integration. The tune, startup and settle
benches, whose figures are frequencies and times, keep reltol 1e-4 with a
step of 10 ps or less. The ramp, dc and mc benches, whose figures are counts
and codes against the same run's waveform, run at ngspice's default reltol of
1e-3 with a 20 ps step, and keep the truncation tolerance at 7, which ngspice
otherwise lowers to 1 when co-simulation bridges are present. The settings
were chosen by running ngspice directly on copies of the ramp deck that
`signoff sim` wrote at tt, cut to 40 ns and run once with each setting on
2026-12-22; the table gives the CPU time and how late the 60th phase-0
crossing came against a run with gear integration and a 2 ps step.

==============================================  ========  =============
Setting                                         CPU       crossing late
==============================================  ========  =============
gear, 5 ps, reltol 1e-4, trtol 1 (first cut)    212 s     22 ps
gear, 10 ps, reltol 1e-4                        109 s     97 ps
trapezoidal, 10 ps, reltol 1e-4                 98 s      27 ps
trapezoidal, 20 ps, reltol 1e-3                 62 s      124 ps
==============================================  ========  =============

The last setting runs the ring 0.45% slow, which moves no count. The
tuning curve at every corner matches the first cut's gear runs to within
0.1%.

The CPU time of each bench, measured with /usr/bin/time around the `signoff
sim` runs of section 5 while six to nine runs shared the 8-core machine, is
listed below.

=======  ==============================================  =====================================
Bench    CPU                                             Runs in one sign-off
=======  ==============================================  =====================================
ramp     915 s at fast_cold, 2589 s for the other three  4 corners
dc       273 s at tt                                     tt
startup  331 s at slow_cold, 1482 s for the other three  4 corners, and 4 for the planted fault
tune     370 s at fast_cold, 2148 s for the other three  4 corners
settle   398 s at slow_cold, 552 s at slow_hot           2 corners
mc       7916 s for 40 samples, 198 s a sample           2 corners x 20 samples
=======  ==============================================  =====================================

The first cut's whole `signoff run` took 72 minutes in CI, where its ramp
runs reached signoff's 30 minute limit (doc/failures.rst, failure 14). With
these settings the ramp bench runs in about 15 minutes, and its limit is set
to 45 minutes. The benches above add up to about 310 CPU minutes. .ci/run
on clean clones took 47.7 minutes (commit a3b9260; spec check 2530 s,
planted fault 324 s) and 53.1 minutes (commit b897aaa; make test 3185 s,
spec check 2866 s, planted fault 317 s) on the same 8-core machine, both
with figures equal to those of section 5. That is over the 30 minute aim; the mc bench's three
passes are the largest share.

7 Porting notes
---------------

The reference design is a 28 nm, 0.9 V coarse-fine converter (Design of
power-efficient VCO-ADCs using coarse-fine readout structures, chapters 3 and
4). The changes for SG13G2 at 1.2 V are listed below with their reasons.

=================  ======================  ==============================================
Item               Reference               Here, and why
=================  ======================  ==============================================
phases             32 (16 cells)           16 (8 cells): a 130 nm stage delay of about
                                           40 ps would put a 16-cell ring near 0.8 GHz
                                           and halve the tuning range; 16 phases give
                                           4 fine bits and keep s within 8 bits
sampling rate      1.39 GHz                125 MHz: 2 MHz of bandwidth needs far less,
                                           and at 125 MHz the 4-bit counter holds 16
                                           periods up to 2.0 GHz
resistor type      ideal values            rppd, 260 ohm/sq, +-10% corners that move
                                           with the MOS corners, so the network is
                                           laid out for the spread, not for one point
latch sizing       minimum (100/30 nm)     widths of 0.15 to 2.4 um: at ss, 1.08 V an
                                           FO4 delay is near 100 ps, so the output
                                           gates are sized against their load to meet
                                           the bit-1 settling budget
ring devices       L 30 nm                 L 0.18 um: twice the current at the stopped
                                           ring's DC point, for start-up at slow_cold
=================  ======================  ==============================================

8 Open items
------------

Every row not met, and every part not built, stands in signoff/pending with
its reason: the model, the readout's flow, the counter layout and three of
the four planted faults are later work.

The model's SNDR bench is to take a coherent tone in bin 31 of the 2^14
sample record (236.5 kHz at 125 MS/s), at every corner. Its harmonics up to
the seventh then fall inside the 2 MHz band, so the distortion that
dominates the SNDR budget is counted (design review finding 15).
