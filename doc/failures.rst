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

3. Placement pass of the mc bench ran 1.4% fast
-----------------------------------------------

With the sampling clock idle in the first pass the ring ran 1.4% faster than
in the second, so the sixteen instants drifted from 0.005 T to 0.47 T after
their edges instead of staying within 0.1 T. The sense amplifiers' loading
and kickback slow the ring while they are clocked. Fix: the first pass
clocks them at the second pass's rate, and both passes share the clock edges
before the first measured edge.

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
