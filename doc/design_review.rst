Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix made in the plan (or the reason for none) and the test or
run that now covers it. Status says whether that test or run exists and what
it showed in the last sign-off run.

Findings 14 and 15 come from a second review of the plan, which worked its
cases by hand. Finding 14 was then shown in simulation (doc/failures.rst,
failure 15); finding 15 is covered by the model bench. Findings 16 to 24
come from a review of the first cut, which read its netlists, benches,
measurement code and the waveforms of one CI run. Finding 25 of that review
concerns the model and is covered by the model bench. Findings 26 to 31
come from a review of the landed specification, which read its netlists,
layout script, benches, model and flow and the waveforms of one CI run,
and simulated the ring's mismatch and the counter over the input range.
The figures quoted as covered come from the clean-clone `signoff run` of
commit CI_COMMIT (datasheet section 5); those of findings 1 to 25 were
first shown in the run of commit eda4a43, and each test named there still
runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A ring that never starts reads as zero slips, zero code error, zero
       f_max and low power, and a failed measure keeps an old start time.
     - blocks rows
     - Every bench checks that the ring runs in fundamental order over its
       window and prints no figure otherwise. A code outside 13 to 243 is a
       slip. The startup bench injects seeded noise sized from .noise and
       reports the worst of three noise draws.
     - ring_check in every bench (ramp, dc, tune, settle, mc, startup);
       startup bench; planted fault ring_uncrossed fails ring_mode
     - covered
   * - 2
     - Scoring the coarse count alone counts legal one-code outcomes next to
       a phase-0 edge as errors.
     - blocks counter_decisions
     - Score 16C + F as the readout forms it against the ring's own phase at
       the sense amplifier's clock pin, error beyond one code.
     - mc bench (decision_errors, margin_ps)
     - covered
   * - 3
     - Instants fixed before the run drift by about 0.6 period over sixteen
       samples, so a late counter is never sampled in its window.
     - blocks counter_decisions
     - Two passes of the same mismatch sample. The first finds the clock's
       lag and the ring's period; in the second each scored clock edge is
       fired by the ring's own phase-0 crossing half a period ahead, so the
       instants cannot drift (doc/failures.rst, failure 18).
     - mc bench, which prints where each instant fell
     - covered
   * - 4
     - The tuning gain is Gc / (Gc + Gg + g_ring) with Gc at most 2 mS, so a
       1 mW ring leaves too little tuning range.
     - blocks tuning_range
     - Ring near 0.3 mW, hand load line at three corners before sizing.
     - tune bench at every corner; datasheet section 3
     - covered; row met with the start-up aid (finding 21)
   * - 5
     - At ss with res bcs the ring runs up to 22% faster while the latches
       stay slow, so a 0.40 T budget is passed.
     - misses counter_settle at a crossing
     - Schematic budget 0.25 T, 0.07 T for extraction, 0.08 T for the
       crossing.
     - make crossings: settle at ss with bcs passives, -40 C and -0.1 V
     - covered; met (doc/crossings.rst)
   * - 6
     - At 1.8 GHz with 1.9 GHz/V, f(-0.1 V) reaches 2.0 GHz and a code wraps.
     - risk
     - f(0 V) at 1.65 GHz or less and f(-0.1 V) at 1.85 GHz or less at
       fast_cold.
     - tune bench prints fneg_ghz at every corner
     - covered
   * - 7
     - Reset clears the previous sample but not the free-running counter, so
       the first code after reset can be any of 256.
     - risk
     - valid, with code held at 0 until two real samples are held.
     - logic bench's reset test (benches/logic_tb.sv): random counter
       latch and register states deposited 64 times, reset at random
       instants, code and valid checked until two samples are held, every
       unknown output bit counted; tests/logic_test.tcl plants a readout
       that raises valid after one sample and one that keeps its code, and
       both fail it
     - covered; 130 resets, 0 failures, 0 unknown bits (logic_reset)
   * - 8
     - The planned benches need about 56 minutes on 8 cores.
     - misses the CI aim
     - mc with two short passes and a .ic start, instants 2 ns apart, tune
       with seven short points.
     - CPU time of each bench and of .ci/run, datasheet section 9
     - covered; make test took 124.9 CPU-minutes and 25.7 minutes on this
       8-core machine with the model, logic and flow benches, and 140.5
       CPU-minutes and 30.7 minutes in a second run and 162.7 and 32.4 in
       a third with another run alongside (datasheet section 9)
   * - 9
     - The model bench repeats the tune sweep and three slice runs at every
       corner, near signoff's time limit.
     - risk to model rows
     - Model bench cut as in 8, its fault counted in the budget.
     - model bench (17 tune steps of ring and loads, .noise of one cell, the
       slice at three inputs with six codes each), minutes = 20; planted
       fault rconn_third
     - covered; 3.8 to 5 CPU-minutes a corner, and the fault's four runs
       within the 540 s of all four faults (datasheet section 9). The fault
       is caught at slow_hot and slow_cold, where the ring slows toward a
       stop near full scale, leaves its fundamental order and the bench
       gives no SNDR; at tt and fast_cold it moves the SNDR by 1.3 dB at
       most (77.81 and 79.95 dB)
   * - 10
     - At slow_cold, body effect cuts ring current near a 0.5 V rail, and
       above 0.8 V input the ring slows toward a stop.
     - degrades a plan budget
     - f of 200 MHz or more at 0.8 V, V_ring of 0.65 V or more at slow_cold,
       restart after an excursion.
     - startup bench at 0.8 V input with an excursion to vdd (restart_ns);
       tune bench prints vring_min_v
     - covered
   * - 11
     - At slow_cold the stopped ring's DC point lies below threshold, so
       a ring whose rail sits above about 0.3 V at 0.8 V input does not
       start within 100 ns. Holding it below that caps the tuning range at
       slow_hot near 400 MHz, short of the 500 MHz row.
     - blocks tuning_range or ring_startup
     - A start-up aid (start_aid) detects a stopped ring and kicks phase 3,
       so start-up no longer rests on the stopped ring's gain (finding 21).
     - startup and tune benches at every corner
     - covered; start-up within 7.2 ns at every corner, tuning range met
   * - 12
     - At slow_cold with the input at 0 V the phase common mode falls to
       about 0.57 V and a sense amplifier takes up to 2.8 ns on a
       near-metastable input, past the 1.5 ns input window that the flow
       will time.
     - risk to flow_setup
     - None in the circuit. The readout registers the decision at the next
       clock edge, 8 ns later, and the flow times the inputs at 1.5 ns.
     - flow bench (setup slack at the slow Liberty corner with 1.5 ns
       input delay); model bench prints the worst decision time of the
       slice at three inputs
     - covered by margin; setup slack 4.98 ns, so an input up to 6.4 ns
       after the edge still meets setup; the slice's worst decision time
       in the model bench is 836 ps at slow_hot
   * - 13
     - The gated latch of four NAND2 gates could not settle bit 1 within
       0.40 T at the slow corners in this process.
     - blocks counter_settle
     - The latch keeps its four NAND gates and adds a local inverse of d and
       a pull-down stack on each output, on the enable and the data. The
       counter's connections and its timing rules are unchanged.
     - settle and mc benches at slow_hot and slow_cold
     - covered; the latch change awaits the next review
   * - 14
     - The mc instants fall 0 to 0.1 T after the phase-0 crossing, but the
       phase-0 amplifier flips with its clock pin about 60 ps (0.04 T) before
       the crossing at slow_hot, so every sample reads the new phase 0 and
       the hand-over, where an old reading selects the counter that is about
       to toggle, is never sampled.
     - blocks counter_decisions
     - The scored pass places eight instants on rising and eight on falling
       phase-0 crossings, 11 ps apart around the flip, each fired by the
       ring's own crossing. The bench gives no figure unless both readings
       occur on rising and on falling edges, and the reference phase is
       taken at the pin moved by the amplifier's own delay.
     - mc bench; project row counter_handover (mc.handover_reads, at least
       1) at slow_hot and slow_cold over 20 samples
     - covered
   * - 15
     - With no tone frequency set, a tone near 1 MHz puts its third and
       fifth harmonics outside the 2 MHz band, so the SNDR misses the
       distortion that dominates the budget and a 55 dB residue passes.
     - blocks model_sndr
     - The model's SNDR bench uses a coherent tone in bin 31 of the 2^14
       record (236.5 kHz), which keeps harmonics up to the seventh in band,
       at every corner.
     - model bench at every corner, with benches/sndr.py, which refuses a
       record that is not coherent (tests/test_sndr.py)
     - covered; 71.20 to 78.64 dB over the corners, third and fifth
       harmonics at -74.9 and -76.0 dB at slow_cold (datasheet section 6)
   * - 16
     - settle_fraction took the bit's value half a period after its edge as
       final, so a bit 1 that never toggles read 0.000 T and one settling
       0.6 T late read 0.12 T.
     - row cannot fail
     - A1 is timed from rising and B1 from falling phase-0 crossings, with
       the final level taken just before the next crossing of the same
       kind and exactly one transition in between, or no figure.
     - settle bench; make test-measure (a bit 0.6 T late, a stuck bit,
       swapped edges, garbled input)
     - covered
   * - 17
     - The mean of sixteen first differences is (s16 - s0)/16, so a slip
       inside the window or a dead fine decode passes code_error.
     - main function at tt cannot be seen failing
     - Project row slice_samples (dc.sample_errors, max 0): each d(k)
       against the ring's own phase advance between its sampling instants,
       error beyond one code.
     - dc bench at tt; make test-measure (dead fine decode, mid-window slip)
     - covered, 0 errors at tt
   * - 18
     - The 10 ns excursion to vdd never stopped the ring, so restart_ns was a
       running ring recovering its frequency.
     - misleading figure
     - The startup bench holds vdd for 130 ns (20 periods of the slowest
       ring at 0.8 V), prints stopped and f at vdd, and gives restart_ns
       only from a stop.
     - startup bench at every corner; make test-measure
     - covered; the ring does not stop at vdd at any corner (datasheet
       section 5), so no restart figure is printed
   * - 19
     - No CI bench showed the counter leaving power-up.
     - untested claim
     - The settle bench ramps the supply from 0 in 1 ns with the counter,
       its route and the nine amplifiers, and project row counter_powerup
       holds the periods until the counter counts in step at 2.
     - settle bench at slow_hot and slow_cold; make test-measure
     - covered; met on the extracted core at both slow corners after the
       latch repair of doc/failures.rst, failure 21
   * - 20
     - No netlist loaded the route from the counter to sense channels 8 to
       15, and B1 settled in 0.296 T at slow_cold on the schematic against
       a 0.25 T budget.
     - misses counter_settle once extracted
     - Route load in the slice (bank_route), bank channels from bit 1
       outwards, faster q fall, larger stacks and buffer, buffer tap one
       stage ahead of phase 0 (doc/failures.rst, failure 16).
     - settle at both slow corners; make crossings
     - covered; 0.245 and 0.235 T on the schematic, 0.350 and 0.337 T on
       the extracted core (datasheet section 5)
   * - 21
     - The pending reason for tuning_range did not fit the project's
       figures, and no attempt was recorded.
     - row open without analysis
     - Attempt 2: a start-up aid (start_aid) kicks a stopped ring, which
       allows ring devices of 0.15 um and a network gain of 0.41.
     - tune at every corner, startup at every corner
     - covered; 522.2 MHz at slow_hot, row met (datasheet section 3)
   * - 22
     - The sign-off took about 310 CPU-minutes, past what a 2-core CI
       machine can run in 120 minutes.
     - blocks landing on a 2-core machine
     - tune and startup on the ring with its loads, settle and mc on the
       nine-amplifier cut, mc in two passes.
     - CPU of every bench and of make test, datasheet section 9
     - covered
   * - 23
     - At sf the enables of bit 2 (qb1, qbb1) overlap above mid-rail on
       falling edges, so A2 and B2 are transparent together.
     - risk to ramp_slips and counter_decisions at a crossing
     - Bit 2's enables come through skewed buffers whose falling output
       leads at every corner.
     - make crossings: settle and the core's count bench at sf
     - covered (doc/crossings.rst)
   * - 24
     - One noise current sized for the whole ring was injected at all
       sixteen nodes, counting the noise about sixteen times in power.
     - optimistic ring_startup
     - Each node's source carries the whole ring's noise divided by the
       square root of sixteen; the sizing is an estimate.
     - startup bench at every corner
     - covered; 7.18 ns at slow_cold with the start-up aid
   * - 25
     - The model's SNDR after cubic correction rests on the fifth- and
       higher-order shape of f(v), which seven tune steps scattering by
       about 0.1% cannot fix, so the SNDR would be set by the fit order.
     - model_sndr and its stretch row could pass or fail by the fit
     - The model bench measures f(v) at 17 steps over the full scale with
       no clock, each step's two half-windows agreeing within 3 ppm, fits
       the lowest order whose worst residual is 100 ppm or less, and prints
       the SNDR with one order more and one less.
     - model bench at every corner (fit residual by order in its log);
       tests/model_test.tcl for the fit and the choice of order
     - covered; orders 3 to 4, worst residual 16 to 82 ppm; one order more
       or less moves the SNDR by 0.9 dB at most (datasheet section 6)
   * - 26
     - The counter was clocked by phase 7 while the readout selected A or
       B by the sampled phase 0, so the hand-over's hold was the buffer
       and latch delay less T/16, about 10 ps at 0.8 V input at
       slow_cold, with +16/-16 code pairs at 0.9 V. mc and settle ran at
       0 V only.
     - over-range silicon failure; no margin at full scale
     - The readout rotates its sampled phases so that the complement of
       phase 7, which clocks the counter, selects A or B and leads the
       fine count; the model's counter is clocked by phase 7 too. Bit 1
       is timed from that edge and was won back by a redrawn, faster
       core (doc/failures.rst, failures 23 and 28).
     - hold bench at slow_hot and slow_cold, 2 fixed-seed samples, inputs
       -0.1, 0.8, 0.9 V and vdd (project rows counter_hold and
       overrange_codes); mc on phase 7; project row
       counter_settle_negative; make test-measure (tests/hold_test.tcl)
     - covered; least hold HOLD_LEAST, 0 code errors (datasheet section 5)
   * - 27
     - The pair model gave both slices one curve and corrected with an odd
       cubic, so even-order cancellation was perfect by construction;
       about 9% of mismatched pairs fall under 62 dB at tt.
     - model_sndr met only because the slices are identical
     - The pair bench simulates both slices' rings and networks in one
       mismatch sample, gives each slice its own curve, jitter estimate
       and seed, and corrects with the full cubic fitted to the pair's
       own static transfer; the odd fit's SNDR is printed beside it.
     - pair bench at every corner, 4 samples (model_sndr on
       pair.sndr_db); tests/pair_test.tcl
     - covered; PAIR_LEAST dB at worst (datasheet section 6)
   * - 28
     - bank_route counted only the run along the bank, not the way out of
       the core, whose bit-1 ports sit near its centre.
     - counter_settle rests on an unplaced route
     - A slice floorplan puts the core's bit-1 ports over bank channels 8
       and 9 and the ring over channels 0 to 7 (datasheet section 4); every
       estimated route is taken from it, with its length beside it.
     - settle bench at both slow corners with the floorplanned route, and
       at -0.1 V (project row counter_settle_negative); make crossings
     - covered; SETTLE_FIGURES
   * - 29
     - The model's curve came from an unclocked ring; the clocked slice's
       own frequency differs by an input-dependent amount that the 2% row
       absorbed unseen.
     - weak figure
     - The model bench measures the clocked ring's frequency at each of
       its three inputs from its phase-0 crossings and prints the offset
       against the model's curve and its spread, as the model's stated
       limit.
     - model bench at every corner
     - covered; OFFSET_FIGURES (datasheet section 6)
   * - 30
     - The rconn_third fault was caught only where the slower ring stopped
       near full scale.
     - the model's circuit fault moved its figure by stopping the ring
     - Fault amp_input_pair replaces it: the amplifiers' input pair is made
       twice as wide while the tune benches' copy of that device keeps
       its size, which the model's agreement must catch.
     - planted fault amp_input_pair, fails model_agreement
     - covered; FAULT_FIGURES
   * - 31
     - make sim-typ failed on a fresh clone, because its ramp run needs the
       counter core's GDS, which only make layout wrote; make corners and
       make mc-core had the same gap.
     - the main job fails on a fresh machine
     - sim-typ, corners and mc-core depend on the layout target.
     - make sim-typ from a fresh clone with an empty HOME
     - covered; SIMTYP_FIGURES
