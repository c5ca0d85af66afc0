Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix made in the plan (or the reason for none) and the test or
run that now covers it. Status says whether that test or run exists and what
it showed in the last sign-off run.

Findings 14 and 15 come from a second review of the plan, which worked its
cases by hand. Finding 14 was then shown in simulation (doc/failures.rst,
failure 15); finding 15 waits for the model.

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
     - Two passes of the same mismatch sample. The second places sixteen
       instants 0 to 0.0875 T after alternate phase-0 edges, 0.0125 T apart.
       The passes now place their instants as in finding 14.
     - mc bench, which prints where each instant fell
     - covered
   * - 4
     - The tuning gain is Gc / (Gc + Gg + g_ring) with Gc at most 2 mS, so a
       1 mW ring leaves too little tuning range.
     - blocks tuning_range
     - Ring near 0.3 mW, hand load line at three corners before sizing.
     - tune bench at every corner; datasheet section 3
     - covered, row missed (section 3 of the datasheet)
   * - 5
     - At ss with res bcs the ring runs up to 22% faster while the latches
       stay slow, so a 0.40 T budget is passed.
     - misses counter_settle at a crossing
     - Schematic budget 0.25 T, 0.07 T for extraction, 0.08 T for the
       crossing.
     - settle bench at ss with res bcs and -0.1 V, outside CI
     - not yet covered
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
     - logic bench around the model, from random counter states (later
       work); the readout's own testbench already checks valid and the held
       code after reset
     - not yet covered
   * - 8
     - The planned benches need about 56 minutes on 8 cores.
     - misses the CI aim
     - mc with two short passes and a .ic start, instants 2 ns apart, tune
       with seven short points.
     - CPU time of each bench and of .ci/run, datasheet section 6
     - covered; the first cut still needed 72 minutes in CI and its ramp
       runs hit the 30 minute limit (failure 14), so the integration
       settings were changed; .ci/run now takes 48 to 53 minutes, over the aim
       (open item ci_time)
   * - 9
     - The model bench repeats the tune sweep and three slice runs at every
       corner, near signoff's time limit.
     - risk to model rows
     - Model bench cut as in 8, its fault counted in the budget.
     - model bench and its fault
     - not yet covered (model not built)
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
     - None in this plan. The network now favours start-up. A start-up aid,
       an isolated NMOS bulk on vtune, or a network whose Rgnd returns to
       the supply are candidates for the next review.
     - startup and tune benches at every corner
     - open, found in design (failure 1)
   * - 12
     - At slow_cold with the input at 0 V the phase common mode falls to
       about 0.57 V and a sense amplifier takes up to 2.8 ns on a
       near-metastable input, past the 1.5 ns input window that the flow
       will time.
     - risk to flow_setup
     - None yet. The decision is still clean at the next clock edge, 8 ns
       later; the flow's input window or the amplifier must change.
     - amplifier bench at slow_cold (outside CI); flow bench later
     - open, found in design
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
     - The mc bench runs each sample three times. The second pass sweeps
       the clock pin from 0.175 T before the crossing to 0.125 T after it
       in steps of 0.1 T on each kind of edge; the scored third pass repeats
       that sweep and adds four instants that split the step where the
       reading changed. The bench gives no figure unless both readings occur
       on rising and on falling edges, and the reference phase is taken at
       the pin moved by the amplifier's own delay.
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
     - model bench (later work)
     - not yet covered (model not built)
