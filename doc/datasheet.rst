phedgecount: coarse-fine VCO-ADC slice, IHP SG13G2
==================================================

Datasheet draft. Every figure names the bench and corner that made it; the
runs are those of 2026-12-21 on the schematic, with estimated wire loads. No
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

The figures below come from one `signoff run signoff/phedgecount.toml` of
2026-12-21 (verdict SIGNOFF OPEN), on the schematic. The benches that no row
runs at a corner were not run there by it; the CPU times of section 6 come
from single `signoff sim` runs.

The first table gives the whole-slice and ring figures by corner.

======================  =======  ========  =========  =========  ==========
Figure                  tt       slow_hot  slow_cold  fast_cold  Bench
======================  =======  ========  =========  =========  ==========
slips over the ramp     0        0         0          0          ramp
first, last code        137, 80  92, 44    98, 36     196, 132   ramp
f at -0.1 V (GHz)       1.129    0.762     0.830      1.595      tune
f at 0 V (GHz)          1.074    0.716     0.768      1.535      tune
f at 0.8 V (GHz)        0.619    0.339     0.281      1.029      tune
tuning range (MHz)      455.1    377.5     486.8      506.0      tune
ring voltage, 0.8 V in  0.892 V  0.782 V   0.788 V    0.990 V    tune
start-up (ns)           1.50     3.72      31.2       0.40       startup
restart (ns)            1.45     2.79      1.40       0.70       startup
cycles out of order     0        0         0          0          startup
======================  =======  ========  =========  =========  ==========

At tt with 0.4 V input the ring runs at 0.851 GHz; the mean of sixteen codes
is 108.94 against 108.88 expected (code error 0.054), and the slice draws
0.489 mW from vdd (dc bench). The startup bench's noise currents, sized from
.noise at the symmetric operating point, have a standard deviation of 0.86,
0.34, 0.045 and 2.1 uA at tt, slow_hot, slow_cold and fast_cold over a 5 ps
update; this is an estimate, since devices are silent in transient.

The counter figures at the slow corners, with a 0 V input, are listed below.

=============================  ==============  ==============  =======
Figure                         slow_hot        slow_cold       Bench
=============================  ==============  ==============  =======
ring frequency                 0.717 GHz       0.769 GHz       settle
bit-1 settling, A1 / B1 (T)    0.260 / 0.286   0.272 / 0.296   settle
decision errors, 20 x 16       0               0               mc
instants after their edge (T)  0 to 0.091      0 to 0.090      mc
least hold after an instant    68.6 ps         75.6 ps         mc
=============================  ==============  ==============  =======

The hold is the time from a scored instant until the counter that its edge
toggles leaves 90% of its old level, the margin of a sample whose amplifier
still reads the old phase 0.

6 CPU time
----------

The CPU time of one run of each bench at slow_cold, measured with
/usr/bin/time around `signoff sim ... --corner slow_cold` while other runs
shared the machine, is listed below. The dc bench runs only at tt in the
sign-off and was run at slow_cold for this table.

=========  ================  ===========================================
Bench      CPU at slow_cold  Runs in one sign-off
=========  ================  ===========================================
ramp       263 s             4 corners
dc         99 s              tt
startup    138 s             4 corners, and 4 more for the planted fault
tune       137 s             4 corners
settle     48 s              2 corners
mc         95 s a sample     2 corners x 20 samples
=========  ================  ===========================================

The whole `signoff run` took 17.0 minutes on 8 cores (114 CPU minutes), and
.ci/run on a clean clone took 16.5 minutes (make test 985 s, 109 CPU
minutes). Both are within the 30 minute aim.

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
