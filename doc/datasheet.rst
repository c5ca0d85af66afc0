phedgecount: coarse-fine VCO-ADC slice, IHP SG13G2
==================================================

Every figure names the bench, corner and run that made it, and whether it
comes from the schematic, the extracted counter core or the model. The
counter core is drawn and every bench that contains it simulates its
extracted netlist. Every other block is simulated on its schematic with
estimated wire loads.

1 Design
--------

The input, through its 500 ohm source, sets the bottom rail (vtune) of an
eight-stage feed-forward ring through a two-resistor network. A higher input
raises vtune, lowers the voltage across the ring and slows it. A start-up
aid on phase 3 detects a stopped ring and pulls one of its nodes low.
Sixteen StrongARM sense amplifiers, clocked at 125 MHz, sample the eight
differential phases and the eight outputs of a double connected 4-bit
counter. A buffer on phase 7 clocks the counter. Counter A toggles on the
rising edge of the buffered phase (n7 above p7) and counter B copies it on
the falling edge; the complement of sampled phase 7, the phase that clocks
the counter, selects bit 1 from A or B, and each selected bit selects the
next (Design of power-efficient VCO-ADCs using coarse-fine readout
structures, sections 2.4 and 3.3). The edge that toggles a counter is thus
also the edge that moves the selection away from it, so a sample that
still reads the old phase finds that counter holding for the whole buffer
and latch delay, at any ring frequency. The readout (rtl/readout.sv)
rotates the fine phases to match, so that the same complement of phase 7
leads the fine count, forms s = 16C + F and outputs d(k) = s(k) - s(k-1)
modulo 256, which is 16 f_VCO / f_s.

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
bipolar corners move with the MOS corner. The crossing corners, which split
them, are described in doc/crossings.rst.

=========  =======  ======  ===========  ===========
Corner     Process  Supply  Temperature  res, cap
=========  =======  ======  ===========  ===========
tt         tt       1.20 V  27 C         typical
slow_hot   ss       1.08 V  125 C        wcs
slow_cold  ss       1.08 V  -40 C        wcs
fast_cold  ff       1.32 V  -40 C        bcs
=========  =======  ======  ===========  ===========

3 Frequency plan and tuning range
---------------------------------

The ring's devices are 0.15 um long, and the network divides the input by
Rgnd / (Rconn + Rgnd) = 0.41, with Rconn 300 ohm drawn plus the 500 ohm
source and Rgnd 560 ohm, both of rppd. The values are listed below.

=================  ========================================================
Item               Value
=================  ========================================================
Rconn              300 ohm of rppd (2 x 2.04 um) plus the 500 ohm source
Rgnd               560 ohm of rppd (2 x 4.07 um)
ring main pair     NMOS 0.6 / 0.15 um, PMOS 1.2 / 0.15 um
ring feed-forward  NMOS 0.3 / 0.15 um, PMOS 0.6 / 0.15 um
ring latch pair    NMOS 0.15 / 0.15 um, PMOS 0.3 / 0.15 um
start-up aid       detector stack 0.3 / 0.13 um on p3 and n3, returned to
                   vtune; kicker NMOS 0.3 / 0.13 um on p3
=================  ========================================================

The tune bench simulates the ring, its network and the next stage's input
devices (the sense amplifiers' input pairs on every phase and the counter
buffer's gate on phase 7) at seven DC inputs. Its curves are plotted in
doc/figures/tuning.png, made by doc/figures/tuning.tcl from the tune
runs of section 5.

.. image:: figures/tuning.png

The tuning range was reached in the second of the attempts listed below,
each with its figures at the corners that bound it.

=========  =================================  ==========  ==============  =================
Attempt    Change                             Range,      fmax / fneg,    start / f(0.8 V),
                                                          slow_hot        fast_cold       slow_cold
=========  =================================  ==========  ==============  =================
1          first cut: L 0.18 um, gain 0.35    377.5 MHz   1.534 /         26.6 ns /
           (start-up from noise bounds the                1.594 GHz       0.281 GHz
           gain)
2          start-up aid; L 0.15 um,           522.2 MHz   1.628 /         7.18 ns /
           gain 0.41                                      1.711 GHz       0.160 GHz
=========  =================================  ==========  ==============  =================

Attempt 1's figures are the first cut's `signoff sim` runs of 2026-12-22;
attempt 2's are those of the sign-off run of section 5. Without the aid, a stopped ring at
slow_cold with 0.8 V input sits at its symmetric DC point below threshold
for every device, and noise alone cannot start it within 100 ns once the
gain exceeds about 0.35 (doc/failures.rst, failure 1). With the aid the
gain is set by the frequency limits at fast_cold instead. The plan's budget
of 200 MHz at 0.8 V input is not kept at slow_cold (0.160 GHz); no row
depends on it, since ramp_slips counts codes down to 13 (100 MHz).

The load lines of doc/figures/loadline.png were drawn for the first cut's
ring (0.18 um) and network and were not redrawn for attempt 2.

.. image:: figures/loadline.png

4 Blocks
--------

The blocks and their budgets are listed below. Sizes and their reasons are
beside each device in spice/.

=============  ================================================  ==========
Block          Content                                           Budget
=============  ================================================  ==========
tune_net       Rconn and Rgnd, rppd                              -
delay_cell     main, feed-forward and latch pairs, L 0.15 um     -
start_aid      stopped-ring detector and kicker on phase 3       -
ring8          eight cells crossed at the loop end, dummy loads  0.50 mW
counter_core   buffer and double counter, drawn (section 8)      0.25 mW
cc_buffer      NMOS inputs, cross-coupled PMOS load              (in core)
gated_latch    gated NAND latch with pull-down stacks            (in core)
counter4       double connected counter of eight latches         (in core)
bank_route     counter to channels 8 to 15, phase 7 to buffer    -
sense_amp      StrongARM with NAND SR latch                      0.30 mW
clock_driver   two inverters for sixteen clock pins              (bank)
=============  ================================================  ==========

The slice's floorplan sets the routes between the blocks, which are
carried as estimated wire until the slice is drawn. The counter core sits
on the sense bank with its output gap over channels 8 and 9, so that bit
1's ports lie 11 um above the bank. The ring, estimated at 32 x 16 um,
sits over channels 0 to 7 under the core's left side, with its phase-7
cell at the buffer's inputs. The bank therefore steps up by the ring's
height between channels 7 and 8, and its clock line climbs 16 um there.
The clock driver stands beside channel 0. The figure below is drawn by
doc/figures/floorplan.tcl (make figure-floorplan) from the drawn core's
outline and ports.

.. image:: figures/floorplan.png

Each counter route drops on metal 4 from its port over the core to 1 um
below it and runs along the bank to its channel, and the two wires of a bit
are matched to the longer. Every route is taken at 0.2 fF/um, as listed
below (spice/bank_route.sp, spice/ring8.sp, spice/sense_bank.sp).

====================================  ===========  ======================
Route                                 Length       Each wire
====================================  ===========  ======================
qb1, qbb1 to channel 8                13 um        2.6 fF
qa1, qab1 to channel 9                17 um        3.4 fF
bit 2 (channels 10, 11)               29, 33 um    5.8, 6.6 fF
bit 3 (channels 12, 13)               46, 50 um    9.2, 10.0 fF
bit 4 (channels 14, 15)               62, 66 um    12.4, 13.2 fF
p7, n7 to the buffer (tap_route)      4 um         0.8 fF
each phase to its channel             7.5 um       1.5 fF
bank clock line, channels 7 to 8      16 um more   20 ohm, 3.2 fF more
====================================  ===========  ======================

The ring's 7.5 um a phase is a budget for the ring's own layout, which is
not drawn yet. The tune benches load phase 7 with the buffer's input
devices, this route and the core's own input wiring from the extraction
(1.25 fF on p7 and 1.08 fF on n7, section 8), carried as 1.3 and 1.1 fF,
as the slice does.

5 Results
---------

The figures below come from the `signoff run` of both configurations that
`make test` made in a clean clone of commit eda4a43 on 2026-12-22 (.ci/run,
section 9), with the counter core extracted. Each bench ran at each corner
that its rows name, mc with 20 mismatch samples a corner. Both
signoff/phedgecount and signoff/counter_core ended SIGNOFF PASS, with every
row met and the four planted faults caught. The figures of this section
equal those of the earlier run at commit fdf2aa2, before the model, logic
and flow benches were added. The PNG figures of this datasheet (except the
load lines) were drawn by `make datasheet` from that run's folder.

The first table gives the whole-slice and ring figures by corner.

=========================  =======  ========  =========  =========  =======
Figure                     tt       slow_hot  slow_cold  fast_cold  Bench
=========================  =======  ========  =========  =========  =======
slips over the ramp        0        0         0          0          ramp
first, last code           145, 66  98, 33    98, 20     206, 119   ramp
f at -0.1 V (GHz)          1.2254   0.8396    0.8622     1.7114     tune
f at 0 V (GHz)             1.1490   0.7729    0.7781     1.6280     tune
f at 0.8 V (GHz)           0.5159   0.2507    0.1601     0.9236     tune
tuning range (MHz)         633.09   522.20    618.05     704.44     tune
ring voltage, 0.8 V in     0.832 V  0.720 V   0.730 V    0.928 V    tune
start-up (ns)              1.937    5.891     7.183      0.785      startup
cycles out of order        0        0         0          0          startup
f at vdd input (GHz)       0.230    0.109     see below  0.469      startup
=========================  =======  ========  =========  =========  =======

At tt with 0.4 V input the ring runs at 0.830 GHz; the mean of sixteen codes
is 106.1875 against 106.1893 expected (code error 0.0018), no sample is
more than one code off the ring's own phase advance (sample errors 0), and
the slice draws 0.627 mW from vdd (dc bench). On the first schematic core
the same bench gave 0.513 mW; the counter's extracted wiring and its
larger devices account for the difference.

The figure below shows the ramp at tt: each code d(k) against the ring's
own phase advance between the bench clock edges that frame it
(doc/figures/ramp_codes.tcl). Taken at the bench clock rather than at each
amplifier's clock pin, the advance may differ from a correct code by up to
two codes; the slips row judges the codes themselves.

.. image:: figures/ramp_codes.png

The startup bench holds its input at vdd for 130 ns, 20.8 to 119 periods of
the ring there. The ring does not stop at vdd at tt, slow_hot or fast_cold,
so no restart figure is given. At slow_cold it neither stops nor runs: phase
0 crosses twice with 0.63 V of swing in the last 20 ns of the hold, so
neither a stop nor a frequency is printed. After the input returns to 0.8 V
the ring is back in order within 6.04 ns at slow_cold. The noise sources
are sized so that the sixteen together carry the noise of the whole ring
from .noise at its symmetric point, each with the whole ring's current
divided by the square root of sixteen; this is an estimate, since devices
are silent in transient.

The counter figures at the slow corners, with a 0 V input, are listed below.
The mc figures are the spread over 20 mismatch samples. In each sample
eight instants fall on rising and eight on falling phase-0 crossings, 11 ps
apart around a centre 70 ps before the crossing, each fired by the ring's
own crossing half a period ahead.

================================  ==================  ==================  =======
Figure                            slow_hot            slow_cold           Bench
================================  ==================  ==================  =======
ring frequency                    0.766 GHz           0.771 GHz           settle
bit-1 settling, A1 / B1 (T)       0.3496 / 0.3501     0.3350 / 0.3370     settle
same, schematic core (T)          0.2386 / 0.2449     0.2287 / 0.2348     settle
periods to count in step          0.02                0.10                settle
decision errors, 20 x 16          0                   0                   mc
fewest readings of one kind       3                   2                   mc
amplifier flip, rising (ps)       -66.5 to -43.4      -69.1 to -57.0      mc
amplifier flip, falling (ps)      -66.6 to -48.1      -71.6 to -53.2      mc
least hold after an old reading   232.9 ps            243.2 ps            mc
================================  ==================  ==================  =======

The schematic-core line comes from `signoff sim ... settle --schematic` runs
of 2026-12-22 on the same circuit. Extraction adds about 0.10 T, against the
0.07 T that the plan allows, and the crossing at ss with bcs passives, -40 C
and -0.1 V input reaches 0.3882 T (section 11). The flip is the offset of the
phase-0 amplifier's clock pin from the phase-0 crossing at which its reading
changes from the old level to the new, negative when the pin leads. The hold
is the time from an instant that read the old phase 0 until the counter that
its crossing toggles leaves 90% of its old level; such a sample selects that
counter.

The settle waveform at slow_hot, extracted core, is shown below
(doc/figures/settle_wave.tcl): the supply ramp with the counter counting in
step from its first periods, and one period with A1 and B1 against 0.4 T
after their edges.

.. image:: figures/settle_wave.png

6 Model
-------

The model is a real-number SystemVerilog slice (model/slice_model.sv) that
Icarus runs. Its ring position x counts edges, sixteen a period, and
advances in steps of 1 ns by

    dx = 16 f(v) dt + 16 f sigma_T sqrt(f dt) g,

with f(v) = sum of c_k u^k, u = (v - 0.4 V) / 0.4 V, sigma_T the ring's rms
period jitter and g a standard normal draw from the slice's own seed. Each
step holds f from its start, which delays the frequency by a fixed time, a
linear filter that adds no distortion. Phase 0 toggles where x crosses a
multiple of 8, at the interpolated instant. The double counter of gated
latches toggles with the counter's delays, and the sixteen sense amplifiers
sample x and the counter bits at the clock's rising edge and resolve after
the amplifiers' delay, so that the same rtl/readout.sv forms the codes. The
pair (model/pair_model.sv) drives two slices at 0.4 V +/- vd/2 with seeds
101 and 202. The difference y of their codes is corrected by the cubic
vd = b0 + b1 y + b2 y^2 + b3 y^3, which the model and pair benches fit by
least squares to the pair's static transfer at 17 inputs from -0.8 to
0.8 V, each the mean of 256 samples. The coefficients hold only at the
process, supply and temperature at which they were fitted. A cubic fitted
at one corner, or at 1.2 V and 27 C, and held at the supply and
temperature ends fails the 62 dB row, so the correction must be fitted
again at the operating supply and temperature. Every SNDR figure below is
for a cubic fitted at its own corner; those of the run of section 5 were
taken with its odd form, vd = b1 y + b3 y^3.

The model bench (benches/model.tcl) takes every parameter from simulations
of the blocks at the same corner, as listed below.

==================  ==============================================================
Parameter           Source
==================  ==============================================================
f(v)                ring, network and loads, no clock, 17 steps of 0.05 V from 0 to
                    0.8 V, each over 12 ns + 16 ns/V after 3 ns of settling; fitted
                    at the lowest order (1 to 7) whose worst residual is 100 ppm or
                    less
sigma_T             .noise of one delay cell at its switching point, with the rail
                    of the ring at 0.4 V input and the two cells it drives as load,
                    integrated from 1 MHz to 200 GHz, divided by the ring's edge
                    slope at 0.4 V; sixteen edges a period add as a random walk
delays              whole slice at 0.1, 0.4 and 0.7 V: phase-0 crossing to bit 1,
                    each enable to its next bit, clock pin to a fine output
==================  ==============================================================

The jitter figure is an estimate, because ngspice has no periodic noise
analysis. The same transient of the whole slice, with the readout
co-simulated, gives six codes at each of the three inputs, whose mean is
the transistors' code. The model then runs at the same inputs (256 samples
each) and, for the SNDR, takes a tone in bin 31 of 2^14 coherent samples
(236.5 kHz) at -1 dBFS (0.713 V amplitude differential). benches/sndr.py
takes the SNDR with numpy from the first bin to 2 MHz, without a window,
and refuses a record that is truncated or not coherent. The SNDR is also
given for a tuning curve fitted at one order less and one more.

The figures by corner come from the model bench of the run of section 5.

=============================  ==========  ==========  ==========  ==========
Figure                         tt          slow_hot    slow_cold   fast_cold
=============================  ==========  ==========  ==========  ==========
f at 0 / 0.4 / 0.8 V (GHz)     1.1490      0.7728      0.7782      1.6281
                               0.8337      0.5044      0.4458      1.2822
                               0.5159      0.2507      0.1601      0.9236
fit order, worst residual      4, 16 ppm   4, 35 ppm   4, 28 ppm   3, 82 ppm
rail at 0.4 V input            0.2386 V    0.2130 V    0.2052 V    0.2784 V
cell noise (estimate)          2286 uV     2976 uV     2699 uV     1892 uV
edge slope (V/ns)              17.43       9.72        9.47        27.69
period jitter (estimate)       525 fs      1225 fs     1140 fs     273 fs
bit 1, later bits (ps)         173, 202    282, 332    271, 336    115, 130
amplifier decision, worst      306 ps      836 ps      714 ps      163 ps
code at 0.1 V, transistors     136.33      89.67       88.00       196.50
code at 0.1 V, model           137.14      90.36       88.82       197.56
code at 0.4 V, transistors     106.17      64.00       56.50       163.67
code at 0.4 V, model           106.71      64.57       57.06       164.12
code at 0.7 V, transistors     75.67       39.33       28.17       129.67
code at 0.7 V, model           76.05       39.74       28.53       129.75
code error (row: 2%)           0.592%      1.030%      1.294%      0.539%
SNDR (row: 62 dB)              77.87 dB    73.92 dB    71.20 dB    78.64 dB
SNDR, one order less           77.66 dB    74.21 dB    71.27 dB    78.35 dB
SNDR, one order more           77.54 dB    73.06 dB    70.49 dB    78.78 dB
=============================  ==========  ==========  ==========  ==========

The model codes were read again from the run's own parameter files with
model_tb in agreement mode, since the bench prints only the error. The
model runs 0.06 to 1.3% faster than the slice, whose ring also carries the
clocked amplifiers' kickback. Every SNDR meets the 62 dB row and the 68 dB
stretch row. A fit order more or less moves the SNDR by 0.9 dB at most, so
the figure is set by the circuit and not by the fit (design review finding
25). The lowest SNDR is at slow_cold, where the curve bends most (0.778 GHz
at 0 V against 0.160 GHz at 0.8 V). There the third and fifth harmonics
left after the cubic correction lie at -74.9 and -76.0 dB relative to the
tone and set the SNDR, against -85.1 and -84.4 dB at slow_hot and -97.9 dB
or less at tt and fast_cold. Its spectrum is shown below. The noise floor
rises toward fs/2 with the first-order shaping of the VCO's quantisation.

.. image:: figures/spectrum.png

A model bench run takes 3.8 to 5 CPU-minutes a corner (signoff sim runs
of 2026-12-22: 234 s at slow_hot and 230 s at slow_cold). Most of it is the
slice's transient (166 s at tt) and the tune steps (73 s at tt, ngspice
run directly on the bench's decks); each of the three model runs in Icarus
takes about 9 s.

7 Readout
---------

The readout logic (rtl/readout.sv) registers the sixteen decisions at the
rising edge, forms s = 16C + F with a population count for F and the mux
chain for C, and outputs d(k) = s(k) - s(k-1) modulo 256 two clocks after
the sample. A synchronous active-low reset clears every register, and valid
rises, with code leaving 0, only once two real samples are held.

The logic bench (benches/logic_tb.sv) runs the readout inside the slice
model over ramps from -0.05 to 0.85 V and back, sines at 236.5 kHz and
9.7 MHz and 96 random steps, with a 20 ps aperture in which an amplifier
decides at random, and checks every valid code against the model's own
edge count, allowing one code for each of its two samples whose fine phase
was decided at random. Its reset test deposits random states into the
counter latches and the readout's registers 64 times, asserts and releases
reset at random instants, and counts every output bit that is unknown after
the first reset. In the run of section 5 it checked 11956 codes, 3629 of
them with a bubble, and 130 resets, with no failure and no unknown bit.
The planted fault that swaps the mux chain's first selection, so that bit
1 is taken from counter A just as A toggles, fails it.

The readout goes through the kit's stock OpenROAD flow (flow/pnr.sh) at
8.0 ns, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners of sg13g2_stdcell with a 5% derate. Inputs arrive 0.1 to 1.5 ns
after the clock edge, as the sense amplifiers give them, and the outputs
leave 1.0 ns for a downstream register. The flow bench's figures from the
run of section 5 are listed below.

==========================  =====================================
Figure                      Value
==========================  =====================================
setup slack                 4.983 ns
hold slack                  0.063 ns (rst_n input path)
routing, DRC and antenna    0 violations
period                      8.0 ns
derate                      5%
die / cell area             12912 um2 / 3083 um2 (207 cells)
power                       0.230 mW slow, 0.352 mW fast
==========================  =====================================

The power is the flow's own, at OpenSTA's default input activity of 0.1 per
clock. The phase inputs toggle far more often than that, so the figure is
low. The readout is budgeted at 0.25 mW at tt, and the flow has no tt
corner. An amplifier that takes up to 2.8 ns on a near-metastable input
(design review finding 12) arrives 1.3 ns after the timed window, which the
4.98 ns of setup slack covers.

8 Counter core layout
---------------------

The counter core (buffer and double counter) is drawn by
layout/counter_core.tcl, a Magic script that places the kit's device
generators, and make layout writes build/layout/counter_core.gds. The cell
is 34.52 x 40.55 um over its n-well, which signoff reports as 1399.8 um2;
its rails and supply straps end at 40.25 um, the height that make layout
prints.

The buffer sits on the core's vertical axis at the bottom, and the latches
stand above it in four rows, bit 1 lowest and bit 4 at the top. In each
row counter B's latch lies right of the axis and counter A's, its mirror
image, left of it, so that both enables see the same wire. Bit 2's skewed
enable buffers stand between its latches and the axis. The gated latch is
drawn once, 10.97 x 8.11 um, with an NMOS band at the bottom and a PMOS
band at the top, each of multi-finger generator chains on the 0.51 um
finger pitch, so that a stack or a row of parallel fingers shares its
inner contacts. Its gates are strapped in poly to six metal-1 channel rows
between the bands, and its contacts reach those rows on metal-2 risers.
setb and resetb take the top row, beside the PMOS gates they drive, the
enable the bottom row, nearest the buffer, and q and qb run two rows apart
because they swing in opposite directions. Each latch row runs on metal 1
into a gap on the axis, where four metal-2 columns 0.51 um apart carry the
bit's outputs, the cross connections of the double counter and the next
bit's enables; B's d input crosses to qa's column on metal 3. The buffer's
outputs climb on metal 2 to the bit-1 enables. The output ports are
labelled on their metal-2 columns, phip and phin on metal 1 at the buffer,
and vdd and vss on the metal-2 straps at the core's sides.

.. image:: figures/layout.png

The figure is made by doc/figures/layout.py (make layout-figure) from this
core. The sign-off of the core alone (signoff/counter_core.toml) runs the
kit's KLayout DRC deck, LVS against spice/counter_core.sp, an extraction of
capacitance only, and one row, core_count: the count bench drives the core
from power-up at the ring's highest frequency at each corner through two
inverters sized like a ring stage and counts the readings off the count
over 32 periods. Its planted fault leaves out the via of one bit-1 enable,
which LVS must catch. In the clean-clone `make test` of commit 78075ac
(.ci/run, 2026-12-23) this sign-off ended SIGNOFF PASS: no DRC violation,
190 devices and 20 ports matched in LVS, 188.1 fF of wiring, core_count 0
at all four corners, and the planted fault caught by LVS (php and phn
unmatched). The counter figures of section 5 and the SIGNOFF PASS of its
run were made on the first drawn core, 56.40 x 53.97 um with each latch in
a single row of 28 device columns, which this core replaced
(doc/failures.rst, failure 28).

The wiring capacitance of the extraction of this core (`signoff extract
signoff/counter_core.toml counter_core`, 2026-12-23, commit 34ef0c2), each
net's total to every other net and the rails, is listed below.

====================================  ===============
Net                                   Wiring
====================================  ===============
php, phn (enables of bit 1)           5.8, 6.0 fF
ena2, enb2 (skewed enables of bit 2)  4.6, 4.6 fF
qa1, qab1, qb1, qbb1                  8.7, 5.9, 7.9, 10.3 fF
qa2, qab2, qb2, qbb2                  10.3, 7.4, 12.4, 14.7 fF
qa3, qab3, qb3, qbb3                  8.7, 5.9, 10.7, 13.2 fF
qa4, qab4, qb4, qbb4                  8.7, 5.8, 6.2, 8.7 fF
phip, phin (from n7 and p7)           1.1, 1.2 fF
all wiring (27.5 fF of it vdd-vss)    188.1 fF
====================================  ===============

9 Benches, settings and CPU time
--------------------------------

Each bench simulates the smallest circuit that gives its figures. The
circuits are listed below.

=======  ================================================================
Bench    Circuit
=======  ================================================================
ramp     whole slice with the co-simulated readout, 0 to 0.8 V over 64
         clocks
dc       whole slice with the readout, 0.4 V, 16 samples
tune     ring, network and the next stage's input devices, seven DC
         inputs, no clock
startup  three copies of ring, network and loads with seeded noise, supply
         ramped from 0, 0.8 V input, 130 ns held at vdd
settle   ring, network, counter core, route and the nine amplifiers that
         read phase 0 and the counter, supply ramped from 0 in 1 ns
mc       as settle with the readout at full supply from a consistent
         initial state, ideal latches on phases 1 to 7, two passes of each
         mismatch sample
count    counter core alone with its route, driven from power-up by two
         inverters sized like a ring stage, at the ring's frequency at
         -0.1 V (signoff/counter_core.toml)
model    ring, network and loads at 17 steps; one delay cell, .noise;
         whole slice with the readout at three inputs; then the model in
         Icarus and the SNDR with numpy (section 6)
logic    readout inside the slice model in Icarus, and the reset test
flow     readout through OpenROAD-flow-scripts, slow and fast Liberty
=======  ================================================================

In the settle and mc benches the other seven phases keep the input stages of
their amplifiers (tail, input pair and precharge), so the ring and the clock
see the whole bank. Each smaller bench was compared once with the whole
slice, at slow_hot unless the line names another corner, on runs of
2026-12-22, as listed below.

================================  ===================  ===================
Figure                            Whole slice          Smaller bench
================================  ===================  ===================
settle, A1 / B1 (T), first core   0.3000 / 0.3478      0.3001 / 0.3478
tuning range (MHz), first ring    377.5                372.4
f at 0 V, fast_cold (GHz)         1.534                1.5105
mc, three samples: f (GHz)        0.7636, 0.7723,      0.7634, 0.7720,
                                  0.7597               0.7594
mc, three samples: least hold     235.3, 252.4,        247.4, 252.9,
(ps)                              247.4                259.9
mc, three samples: errors,        0, 0, 0 / 3, 4, 3    0, 0, 0 / 4, 3, 3
fewest readings
startup at slow_cold: start (ns)  7.26                 7.183
startup at slow_cold: noise       1.882e-14            1.933e-14
density (A/rtHz)
startup at slow_cold: CPU         1464 s               86 s
================================  ===================  ===================

The tune bench without the clocked amplifiers gives a 1.4% smaller range at
slow_hot and a 1.5% lower frequency at fast_cold than the whole slice, so
the tuning-range row is judged on the more cautious figure and the
frequency rows on the less cautious one by that much; with 1.5% added,
fmax and fneg at fast_cold are 1.652 and 1.737 GHz, inside their limits of
1.8 and 1.85 GHz. The first two lines
were taken on the first cut's ring and counter. In the mc comparison the
whole slice replaced the nine-amplifier cut in a copy of benches/mc.sp,
with the same seeds. The ring frequency agrees within 0.05%, and the hold
differs by up to 12 ps, which was not traced further; neither scores an
error. The startup comparison was made at slow_cold, where start-up is
slowest, with the whole slice and its running clock in each of the three
copies; it agrees within 1.1%.

Every transient uses trapezoidal integration. The tune, startup and settle
benches, whose figures are frequencies and times, keep reltol 1e-4 with a
step of 10 ps or less. The ramp, dc and mc benches, whose figures are counts
and codes against the same run's waveform, run at ngspice's default reltol
of 1e-3 with a 20 ps step, and keep the truncation tolerance at 7, which
ngspice otherwise lowers to 1 when co-simulation bridges are present
(doc/failures.rst, failure 14).

The CPU time of each bench at each corner is listed below, measured with
/usr/bin/time around one `signoff sim -j 1` run each on 2026-12-22 (commit
b2217f0), with up to eight runs sharing the 8-core machine. It includes
signoff's own extraction and set-up, about 2 s a run. The mc figures are
for one sample, the mean of four (189 and 216 s).

=======  =======  ========  =========  =========  ============  ===========  ==============================
Bench    tt       slow_hot  slow_cold  fast_cold  Sum           Plan budget  Runs in make test
=======  =======  ========  =========  =========  ============  ===========  ==============================
ramp     453 s    400 s     402 s      506 s      29.4 min      60 min       4
dc       164 s    -         -          -          2.7 min       5 min        1
tune     44 s     66 s      66 s       34 s       3.5 min       12 min       4
startup  103 s    90 s      86 s       105 s      6.4 min       14 min       4, and 4 for the planted fault
settle   -        35 s      34 s       -          1.2 min       8 min        2
mc       -        47 s      54 s       -          about 34 min  30 min       20 samples at each corner
count    53 s     71 s      67 s       35 s       3.8 min       -            4 (signoff/counter_core.toml)
model    298 s    234 s     230 s      273 s      17.3 min      20 min       4, and 4 for the planted fault
logic    4 s      -         -          -          0.1 min       1 min        1, and 1 for the planted fault
flow     205 s    -         -          -          3.4 min       8 min        1
=======  =======  ========  =========  =========  ============  ===========  ==============================

The model, logic and flow lines come from `signoff sim` runs of
2026-12-22 (model at tt with its tune steps at 5 ps, since set to 10 ps,
which saves about 75 s; the others on the committed benches), timed in the
same way.

The whole `make test` in a clean clone (.ci/run, commit eda4a43, empty
HOME, 2026-12-22) took 1540 s (25.7 minutes) of wall time and 124.9
CPU-minutes (user plus system) on this 8-core machine with nothing else
running, against budgets of 30 minutes and 200 CPU-minutes. The sign-off
of the slice took 904 s for its rows and 540 s for its four planted
faults, which signoff runs after the rows. A second clean-clone run, at
commit 1d6c2c3, whose changes since eda4a43 are documents and figures
only, took 1842 s (30.7 minutes) and 140.5 CPU-minutes, 1020 s for the rows
and 725 s for the faults, with the same figures. The same work cost 12%
more CPU there, so the spread is the machine's, and that run is 0.7 minutes
over the 30-minute aim. A third run, at commit 9e8c9e1 (a change of the
model testbench's input handling that leaves its codes as they were), took
1945 s (32.4 minutes) and 162.7 CPU-minutes with the same figures, while
one more model bench run shared the machine for its first 9 minutes. The first cut's sign-off had
needed about 310 CPU-minutes. Every bench is inside the plan's budget
(phedgecount architecture, section 9) except mc, about 4 CPU-minutes over
its 30. On a 2-core machine of the same kind the 125 CPU-minutes would take
about 65 minutes plus the longest single run (a ramp, about 8 minutes),
inside CI's 120-minute limit; no run on a 2-core machine was made.

10 Porting notes
----------------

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
latch sizing       minimum (100/30 nm)     widths of 0.15 to 3.6 um: at ss, 1.08 V an
                                           FO4 delay is near 100 ps, so the output
                                           gates are sized against their load to meet
                                           the bit-1 settling budget
ring devices       L 30 nm                 L 0.15 um: slightly longer than minimum,
                                           which keeps the ring under the counter's
                                           wrap at fast_cold
start-up           none                    a start-up aid, because a stopped ring at
                                           ss, -40 C sits below threshold and noise
                                           alone starts it too slowly
=================  ======================  ==============================================

11 Crossing corners
-------------------

make crossings runs the settle, startup, tune, count and mc benches at
corners that split the locked ones (sf and fs at 1.08 V and both temperature
ends, ss with bcs passives, ff with wcs passives, and mc at fast_cold),
outside CI. Its runs of 2026-12-22 and their figures are in
doc/crossings.rst. Every crossing meets its row. The closest is bit 1's
settling at ss with bcs passives, -40 C and -0.1 V input, 0.3882 T against
0.40 (design review finding 5). At fast_cold the counter holds 90 ps or more
after an instant that read the old phase 0, with no decision error in three
mismatch samples.

12 Open items
-------------

signoff/pending is empty: every row of the specification is built and met
at its corners, and the four planted faults are caught. The items below are
known and left as they are.

- The readout's power from the flow is 0.352 mW at its fast corner against
  the plan's 0.25 mW at tt, at a default activity that is lower than the
  phase inputs' own. An activity file from the logic bench would give a
  better figure. The flow has no tt corner.
- The readout's hold slack is 63 ps, on the rst_n input path, with the
  inputs timed from the clock port rather than from the registers' clock
  arrival.
- On the first drawn core, extraction added about 0.10 T to bit 1's
  settling (section 5), against the plan's 0.07 T. The core of section 8
  replaced it; its settling figures are not tabled in this datasheet.
- The mc bench takes about 34 CPU-minutes, 4 over its budget.
- The model bench was not run at the crossing corners, and no model row
  is kept there.
- The model bench prints the worst code error, not the model's codes; the
  codes of section 6 were read again from the run's parameter files.
- The wrap guard for inputs below -0.1 V, a second slice with digital
  linearization logic and an extracted ring are later work.
- make test took 25.7, 30.7 and 32.4 minutes in three clean-clone runs on
  this machine (the last with another run alongside), so the 30-minute aim
  is not met with margin. The planted faults,
  which signoff runs after the rows, take 9 to 12 minutes of it.
- No run was made on a 2-core machine.
- The clean-clone .ci/run of commit 78075ac (2026-12-23, 8 cores), with
  model_sndr judged at all four corners, took 55.0 minutes and 325
  CPU-minutes (user plus system, /usr/bin/time), of which make test took
  3293 s of wall time. One `signoff sim signoff/phedgecount.toml tune
  --corner tt -j 1` on the same machine the same day took 76.4 CPU-s, so
  the run is about 255 tune runs against the plan's budget of 130
  (phedgecount architecture, section 9). On a 2-core machine it would take
  about 160 minutes, over CI's 120.
