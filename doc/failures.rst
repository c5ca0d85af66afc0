Design failures
===============

Each failure met while the slice was built is kept here with its cause and
the fix that was made. Figures name the bench and corner that showed them.

1. Ring does not start at slow_cold with 0.8 V input
----------------------------------------------------

The first network (Rconn 1.6 kohm with the source, Rgnd 1.0 kohm) held the
bottom rail of a stopped ring at 0.31 V at slow_cold and 0.8 V input. The
startup bench, powering up from a discharged circuit with seeded noise, saw
no start within 160 ns in any of its three copies. The ring's symmetric DC
point there lies about 0.2 V below threshold for every device, so each
carries near 1 nA and growth from noise takes microseconds. A 1 fC kick does
start it, so the oscillation itself is sustained.

Fix: the ring devices were lengthened to 0.18 um, which doubles the current
at the DC point, the feed-forward and latch pairs were halved, and the
network gain was lowered (Rconn 300 ohm drawn, Rgnd 400 ohm) so that a
stopped ring sits at 0.28 V. The startup bench then gives 31 ns at
slow_cold. The cost is tuning range at slow_hot (see signoff/pending).

2. Frequency check rejected every cycle of the ramp
---------------------------------------------------

The first ring check compared each period with the median of the whole
window. Over the full-scale ramp the period changes by 1.7 to 1, so the
ramp bench at tt reported 85 bad cycles of 499 on a ring that ran in order.
Fix: each period is compared with the median of its eight neighbours, which
still catches a single period 1.5 times its neighbours (tests
ring_check-13 and -14).

3. Placement pass of the mc bench ran fast
------------------------------------------

With the sampling clock idle in the first pass the ring ran 1.4% faster than
in the scored pass, so the sixteen instants drifted from 0.005 T to 0.47 T
after their edges instead of staying within 0.1 T. The sense amplifiers'
loading and kickback slow the ring while they are clocked. Clocking the first
pass on a regular grid at the same rate was not enough: with the instants
locked just after phase-0 edges the kickback always lands at the same phase
and slowed the ring by a further 0.7% (1.397 ns against 1.408 ns at
slow_hot), so the instants drifted to 0.41 to 0.49 T. Fix: a second pass
samples at the placed instants and moves each one to the edge it actually
follows there, and a third pass is scored; its instants fell 0.000 to
0.088 T after their edges.

4. Co-simulated readout cannot run twice
----------------------------------------

After the mc bench's first transient, the Icarus object reported "This VVP
simulation has already run and can not be reused" and gave no valid code in
the second pass. Fix: the readout and its bridges sit in a block that only
the second pass includes.

5. mc instants 50 ps late
-------------------------

The placed instants landed 0.037 T after the intended ones at slow_hot
because the 50 ps from the start of a 100 ps source edge to half swing was
not subtracted. Fix: it is subtracted along with the clock driver's delay.

6. Clock edges counted twice by the co-simulated readout
--------------------------------------------------------

An adc_bridge reports a node between its thresholds as unknown, so each clock
edge reached the Verilog as 0, X, 1, which counts as two rising edges, and
valid rose one clock early. Fix: the co-simulation wrapper takes only a clean
1 as clock high.

7. Unknown-output check misread known bits
------------------------------------------

Icarus 13 returns 1 from $isunknown on a concatenation of known bits, which
gave 1849 false unknowns in the readout testbench. Fix: the testbench
checks the reduction XOR of the outputs against 1'bx.

8. Startup bench could not draw three seeds
-------------------------------------------

signoff refuses setseed in a deck, because a deck simulates one sample. Fix:
the startup bench holds three copies of the ring, network and loads, each
with its own noise sources, so one seeded run gives three independent noise
draws.

9. Bit-1 settling at 0.52 T at the slow corners
-----------------------------------------------

The first counter core settled bit 1 in 0.48 to 0.52 T at slow_hot and
slow_cold against the 0.40 T row. An FO4 inverter takes about 100 ps there,
so a period of 1.1 ns is only about ten FO4, and the buffer's two
transitions plus three NAND stages took five. Fix: a wider buffer input pair
(0.85 um) with small source followers that start the rising output early,
and in each latch a pull-down stack on the enable and the data that starts
the falling output one gate after the enable instead of three, with small
holding devices so that the stacks win. Bit 1 then settles in 0.31 T at
slow_hot and 0.29 T at slow_cold on the counter bench.

10. Counter latches locked with both outputs high
-------------------------------------------------

From a start with every output 5 mV off its metastable point, a latch with
both outputs high fed d = db = 1 to the next, whose input gates then both
fell, and the lock climbed through the higher bits for about six periods.
Fix: the reset input gate takes a local inverse of d in place of db, so its
two input gates are never low together.

11. Counter came up balanced after a fast supply ramp
-----------------------------------------------------

With matched holding devices, a 1 ns supply ramp left bits 2 to 4 near their
sub-threshold balance point for up to 2.1 periods at slow_cold. Fix: the q
holding PMOS is three times the qb one, which gives a defined power-up state
and a recovery within 0.3 periods.

12. Sense amplifier too slow at slow_cold
-----------------------------------------

The first amplifier (0.5 um input pair, 0.3 um latch, the SR latch driving q
directly) took 2.4 ns on 1 mV at slow_cold. At ss, 1.08 V, -40 C its latch
sits near threshold at the balance point, and wide latch devices and the
NAND load slowed the common-mode discharge. Fix: a minimum latch, the NAND
driving only an output inverter, an input pair of 0.15 um fingers and a clock
driver skewed for the rising edge. 1 mV then takes 0.96 ns with the ring's
common mode at vtune 0.2 V.

13. SR latch hysteresis of 9 mV
-------------------------------

With the set input at the top of each NAND stack, the stack node kicked the
input according to the stored state and left 8.5 to 8.8 mV of hysteresis at
fast_cold. Fix: the feedback input sits at the top. About 1 mV of memory
remains, leaning toward toggling.

14. Benches too slow for the CI machine
---------------------------------------

The first cut's sign-off took 17 minutes on the machine it was built on,
but 72 minutes in CI, where the ramp runs reached signoff's 30 minute limit
and the spec check failed. Here a 40 ns window of the ramp deck at tt took
212 s of CPU. Three settings made it slow: every transient forced a 5 ps
step, the co-simulation bridges made ngspice cut the truncation tolerance
from 7 to 1, and the startup bench's noise currents changed every 5 ps. Gear
integration also needed the short step, since at 10 ps it ran the ring 0.35%
slow against a 2 ps reference, where trapezoidal integration was 0.1% off.
Fix: trapezoidal integration throughout; the tune, startup and settle
benches keep reltol 1e-4 at 10 ps or less, while the ramp, dc and mc benches,
whose figures are counts against their own waveform, run at ngspice's
default reltol of 1e-3 with a 20 ps limit and the normal truncation
tolerance (62 s for the same window, the ring 0.45% slow); the noise
currents change every 20 ps, and the mc bench's first two passes are cut
to what the third needs.

15. mc bench never sampled the hand-over
----------------------------------------

With its instants 0 to 0.09 T after each phase-0 crossing, every one of the
mc bench's samples read the new phase 0. A sweep of the clock across the
crossing at slow_hot showed the phase-0 amplifier flipping with its pin 52
to 79 ps before the crossing, because it integrates its input for some tens
of picoseconds after its clock edge. The counter's hold margin was therefore
never tested. Fix: the second pass sweeps the pin across the crossing on
both kinds of edge, the scored third pass adds instants that split the step
holding the flip, and the bench gives no figure unless old and new readings
both occur. A clock generator co-simulated in Icarus, which would have
followed phase 0 in one pass, was tried first; its timed events stopped
ngspice with a time reversal whenever a transient step was retried across
one of them, since the co-simulation cannot step back.

16. Counter too slow once its route to the bank was loaded
-----------------------------------------------------------

No netlist carried the route from the counter outputs to sense channels 8
to 15, about 48 um for qb1 at the bank's 4 um pitch. With it at 0.2 fF/um,
bit 1 settled in 0.296 T at slow_cold against the 0.25 T schematic budget,
and every q fall was slowed by the power-up holding PMOS (134 to 158 ps of
fall against 70 to 90 ps of rise at slow_hot). Fix: the route is a cell of
the slice (bank_route), the bank reads the counter from bit 1 outwards, the
q holding PMOS is minimum width and the power-up imbalance comes from the
qb holder's length (0.39 um), the falling stacks are 1.1 um, the buffer's
input pair is 1.1 um, and the buffer taps phase 7, one stage ahead of phase
0. The settle bench (supply ramped from 0) then gives 0.248 T at slow_hot
and 0.239 T at slow_cold on the schematic.

17. Start-up aid kicked a running ring
--------------------------------------

The start-up aid's first detector, a stack on p3 and n3 returned to ground,
read a ring at vdd input, whose rail sits near 0.6 V and whose swing is
small, as stopped, and kicked it again every few nanoseconds. Fix: the
stack's source returns to vtune, so it compares the phases with the rail
that the ring actually sees. Scratch runs without noise then showed one
kick at power-up at every corner and none at 0 V, 0.8 V or vdd input.

18. mc instants drifted off the hand-over
-----------------------------------------

The mc bench placed its sixteen instants from the ring's edges in a short
first pass, moving each by the step that one clock pulse costs the ring.
That step depends on the ring's phase under the pulse, and the first pass's
single pulse landed at another phase than the scored ones. On the present
design the pass-1 step read 57 to 59 ps where about 42 ps held, so each
instant fell 15 to 20 ps later than the one before, the offsets ran from
-66 to +200 ps, and falling edges never read the old phase 0. Taking the
step from another crossing did not help. Fix: each scored clock edge is
fired by the ring's own phase-0 crossing half a period ahead, through a
chain of XSPICE flip-flops whose delays the first pass sets, so the pulses
no longer accumulate an error. The bench also moved onto the nine-amplifier
cut, with ideal latches for phases 1 to 7.

19. Magic exits 0 after an error in the layout script
-----------------------------------------------------

A Tcl error in the layout script left Magic at its prompt, which reads end
of input and exits with status 0, so make layout passed with a stale or
partial GDS. Fix: the rule removes build/layout first, checks that the
script printed the cell's size and that the GDS exists, and fails
otherwise.

20. Extracted counter slower than its budget
--------------------------------------------

The first drawn core settled bit 1 in 0.50 T at slow_hot, extracted,
because the latch outputs ran long parallel tracks. After the latch ports
moved to metal 3 between the metal-1 tracks it gave 0.383 and 0.397 T at
slow_hot and slow_cold. The resized core of failure 16, drawn again, gave
0.394 and 0.380 T (settle bench, extracted) against 0.248 and 0.239 T on
its schematic, 0.15 T more than the 0.07 T that the plan allows for
extraction. Each latch's q and qb ran side by side and coupled by 3.0 to
3.3 fF, which counts double because they swing opposite. The same wiring
cut the latches' power-up imbalance to a few millivolts, so the counter
needed 5.4 and 9.5 periods to count in step at slow_hot and slow_cold,
against 0.02 and 0.10 on the schematic.

Copies of the extracted netlist with parts of the wiring removed showed
where the time went at slow_hot: without the enable wiring the fraction was
0.289, without the wiring of the sixteen outputs 0.277, and without any
wiring 0.180. Fix: the latch's tracks were reordered (q and qb three tracks
apart, the enable beside setb), the column pitch went from 0.55 to 0.65 um,
the q holding PMOS went to 0.6 um, and the buffer's PMOS to 1.3 um. The
core grew from 50.0 x 52.4 um to 56.4 x 52.8 um. The settle bench then gives
0.363 and 0.347 T, extracted, and 0.02 and 2.57 periods to count in step.
The attempts on the holding devices are listed below (settle bench at
slow_hot unless marked, on hand-edited copies of the first extraction).

========================================  ===========  ========  ============
Change                                    Corner       Fraction  Lock
========================================  ===========  ========  ============
none                                      slow_hot     0.394     5.43 periods
none                                      slow_cold    0.380     9.48 periods
qb holder 0.6 um long                     slow_hot     0.393     9.40 periods
qb holder 0.6 um long                     slow_cold    0.379     5.29 periods
buffer PMOS 1.3 um                        slow_hot     0.385     2.51 periods
q holder 0.3 um                           slow_cold    0.378     5.29 periods
q holder 0.45 um, buffer PMOS 1.3 um      slow_cold    0.365     3.85 periods
q holder 0.6 um, buffer PMOS 1.3 um       slow_cold    0.369     1.61 periods
q holder 0.9 um, after the track change   slow_cold    0.367     2.08 periods
adopted, drawn                            slow_cold    0.347     2.57 periods
========================================  ===========  ========  ============

That left the counter 2.57 periods from counting in step at slow_cold,
against the 2-period row; failure 21 gives its cause. Closing the rest of
the settle gap to the plan's 0.32 T would need a latch drawn in a shorter
row than its present 28 columns.

21. Counter latch stalled after power-up at slow_cold
-----------------------------------------------------

With every latch coming up with q high, the extracted counter still took
2.57 periods to count in step at slow_cold, and no change to the holding
devices moved its lock time (4.238 ns). The ring was at full swing from
1 ns. The stall was inside the latch: during the supply ramp each latch's
low output sat near 0.35 to 0.42 V, and at ss, -40 C the minimum PMOS of the
local inverter (xip, 0.15 um) charged dn far too slowly (A1's dn at 0.41 V
at 1.0 ns and 0.63 V at 1.4 ns). In the first enable window A1's resetb
therefore sagged to 0.44 to 0.59 V without falling, qab1 was pulled up only
by the weak qb holder, and A1 ended the phase at mid levels, which B1 then
copied, so bit 1 missed a whole period. An ideal switch holding both
enables low through the ramp gave 1.61 periods, depending on which way A1
went first, so the enables were not the cause.

Fix: xip is 0.4 um. At 0.25 um the stall remained (2.57 periods), and at
0.3 um it passed at the slow corners but took 3.89 periods at ss with bcs
passives, -40 C and -0.1 V input. The falling stacks also went from 1.1 to
1.4 um, which brought bit 1 at that crossing from 0.4001 to 0.3882 T (1.3
and 1.7 um gave 0.3879 and 0.3891 T on the first extraction). The settle
bench then gives 0.10 and 0.02 periods at slow_cold and slow_hot and
0.3370 and 0.3501 T, extracted, and the core grew to 56.40 x 53.97 um.

22. Model's tuning curve bent by the ring's own start
-----------------------------------------------------

The first cut of the model bench measured its first tune level (0 V) from
3 ns, while the ring was still starting from its initial condition. At
slow_hot the second half of that window ran 3190 ppm faster than the first,
so f(0 V) read about 1600 ppm low. No fit order up to 8 brought the worst
residual under 69 ppm, the fit of order 8 was taken, and the model read
64.25 dB at slow_hot. The run then stopped, because the fit one order above
(9) was beyond the model's highest order.

Fix: the first level holds 12 ns longer and is measured from 15 ns. Every
other level settles in 3 ns (the two halves of each window agree within
3 ppm). The fit order is now at most 7, so the order above stays within
the model. At slow_hot the fit of order 4 then leaves 35 ppm worst
residual (0.3 ppm at order 7), and the model reads 73.92 dB, 74.21 dB one
order below and 73.06 dB one order above (signoff sim, model bench at
slow_hot).

23. Hand-over hold gone at low ring frequency
---------------------------------------------

The counter buffer took phase 7, one stage ahead of phase 0, while the
readout selected A or B by the sampled phase 0. The hold after a sample
that read the old phase 0 was therefore the buffer and latch delay less
T/16, which vanishes where the ring is slow (design review finding 26: at
slow_cold about 10 ps at 0.8 V input, and +16/-16 code pairs at 0.9 V). The
mc and settle benches ran at 0 V only and did not show it. Fix: the readout
rotates the sampled phases so that the complement of phase 7, the phase
that clocks the counter, leads the fine count and selects A or B, so the
hold is the whole buffer and latch delay at every frequency. Timed from its
own clocking edge, bit 1 then read 0.411 T at slow_hot (settle bench, old
route), 0.397 T with the floorplan's shorter route, and 0.4385 T at -0.1 V
input, which the counter redraw below had to win back.

24. Tune benches left out the buffer's wiring on phase 7
--------------------------------------------------------

benches/ring_loads.sp loaded phase 7 with the counter buffer's input gate
alone, while the slice also carries the core's own input wiring (2.1 and
1.7 fF from the extraction) and, from the floorplan, 9 um of route to the
buffer. With both added the tuning range at slow_hot fell from 522.2 to
505.1 MHz and f at 0 V at fast_cold from 1.628 to 1.587 GHz (tune bench).
The redrawn core (failure 28) cut them to 1.3 and 1.1 fF and 4 um, which
gives 512.8 MHz and 1.606 GHz.
The model's curve then lay 0.6 to 1.1% below the clocked slice's own
frequency instead of above it, because ring_loads holds the amplifiers'
input devices in inversion at all times, while in the slice their sources
rise and cut them off while the clock is low. The model bench prints this
offset at its three inputs as the model's limit.

25. Model bench rejected a running ring at its input steps
----------------------------------------------------------

The model bench checked the whole three-level transient with one ring
check, whose period test compares each cycle with the median of its
neighbours. At slow_cold the period nearly doubles from 0.4 to 0.7 V, and
with a larger amplifier input pair the cycles at the steps fell outside
the check's band, so a running ring gave no figure. Fix: the ring is
checked in each level's scored window.

26. Pair bench low at slow_hot
------------------------------

The first cut of the pair bench measured its first tune level from 3 ns.
The start aid's detector starts discharged, so at slow_hot its kick holds
phase 3 for about 5 ns and the period settles only after about 7 ns. The
curve could not be fitted under 100 ppm below order 7 and the pair read
57.1 to 60.8 dB. Fix: the first level is measured from 10 ns, and slow_hot
then gives 73.5 to 74.7 dB.

27. Hold bench scored correct codes as errors at slow levels
------------------------------------------------------------

The first hold bench moved every instant by one mean amplifier flip per
level when it formed the ring's reference phase. At the slow levels the
phase-7 amplifier flips up to 90 ps apart on rising and falling edges, so
two-code differences appeared where the readout was right. Fix: each
instant is moved by the flip of its own kind of edge. With the ring
stalled above full scale, a phase inside the ideal latches' 1 mV band also
left the readout's code unknown; those latches now decide from 1 uV.

28. Bit 1 late once timed from its own clocking edge
----------------------------------------------------

After the readout began selecting by the counter's own clock phase (failure
23), bit 1 read 0.3969 and 0.3847 T at the slow corners at 0 V and 0.4384
and 0.4235 T at -0.1 V, and 0.4361 T at ss with bcs passives, -40 C and
-0.1 V (settle bench, extracted core). Removing wiring from scratch copies of
the extraction showed where the time went at slow_hot and -0.1 V: all the
core's wiring 0.19 T, the enables php and phn 0.09 T, the bit-1 outputs
0.086 T, setb and resetb 0.046 T. The buffer was already at its optimum
(its PMOS at 1.0 or 1.8 um and wider followers all lost, and 1.6 um broke
power-up). Fix: the core was redrawn from multi-finger device chains that
share their contacts, so the latch row shrank from 19.2 to 9.8 um and the
core from 56.40 x 53.97 to 34.52 x 40.25 um, and the latch's NAND input
stacks went to 1.2 um and its output PMOS to 3.6 um. The attempts are
listed below (settle bench, A1 / B1 in periods).

=====================================  ===========  ===========  ===========  ===========  ===========
Attempt                                slow_hot     slow_cold    slow_hot     slow_cold    ss, bcs,
                                       0 V          0 V          -0.1 V       -0.1 V       -0.1 V
=====================================  ===========  ===========  ===========  ===========  ===========
as landed                              .397 / .396  .385 / .385  .438 / .428  .423 / .424  .435 / .436
redrawn, old sizes                     .357 / .379  .349 / .369  .386 / .409  .385 / .415  .395 / .420
stacks 1.2 um, output PMOS 3.6 um      .335 / .350  .328 / .341  .362 / .379  .361 / .385  .372 / .389
q holder 0.9 um (adopted)              .340 / .355  .334 / .345  .367 / .384  .368 / .389  .378 / .393
=====================================  ===========  ===========  ===========  ===========  ===========

B1 trails A1 by about 0.02 T because qb1 and qbb1 also run up to bit 2's
enable buffers, about 2 fF more than A1's outputs.

29. Counter one period late out of power-up after the latch resizing
--------------------------------------------------------------------

With the output PMOS at 3.6 um the counter took 1.94 periods to count in
step at slow_hot, against the 2-period row. At the first enable B1 had not
resolved (its outputs near 0.5 V), so A1 saw d and db both near 0.55 V,
setb sagged to 0.35 V and the wide xpq1 pulled qa1 back up, and A1 ended
the phase with both outputs high. The wide, balanced output PMOS dilute
the imbalance of the holding devices that sets the power-up state, and a
wider local inverter did not help. Fix: the q holder (xpq2) is 0.9 um,
which gives 0.96 and 0.06 periods at the slow corners and costs about
0.004 T of settling.

30. Core redraw: contact pitch, Magic's scale and metal-1 area
--------------------------------------------------------------

Three faults of the first redrawn script were caught by DRC or by wrong
geometry. The generator draws fingers under 0.3 um with dogbone contacts
0.57 um apart instead of the 0.51 um finger pitch, which gave Act.b and
M1.b errors in chains; the input PMOS went to 0.3 um and the remaining
narrow devices stand alone. The script read contact positions from the
written device cells in 0.005 um units, but Magic writes 0.01 um units
unless the file carries a magscale line; the old script worked only
because all its device files carried one, and the reader now honours it.
Unrouted inner contacts of 0.35 um fingers were under the metal-1 minimum
area, so every contact strip is grown to 0.36 um.

31. Model bench lost its readout in a clone whose path has capitals
-------------------------------------------------------------------

A clean-clone .ci/run in a folder made by mktemp (/tmp/tmp.x6Rf9UaBS0)
failed model_agreement at every corner with "code at 28.1 ns is not
valid", and so the amp_input_pair fault could catch nothing. The same
commit's tests had passed in /tmp/ci. The model bench writes its own
decks and put the absolute root into the d_cosim path, and ngspice lowers
the case of a .model line, strings included, so vvp could not open
/tmp/tmp.x6rf9uabs0/main/build/cosim/readout_cosim. ngspice then ran the
readout with no ports and only a warning, and valid never rose. The decks
that signoff writes were unaffected, since signoff gives d_cosim a copy in
the run folder. Fix: the model benches give $ROOT relative to the folder
that ngspice runs in (benches/model_bench.tcl), and a log that says
"Unable to open input file" or "mismatched XSPICE/co-simulator" stops
the bench.
