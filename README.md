# phedgecount

phedgecount is one slice of a coarse-fine VCO-ADC on IHP SG13G2 (sg13_lv
devices, 1.2 V), for the current sensing of a motor drive: 2 MHz of
bandwidth sampled at 125 MS/s. The input sets the bottom rail of an
eight-stage feed-forward ring through a resistive network. Sixteen StrongARM
sense amplifiers sample the eight differential ring phases and the eight bits
of a double connected 4-bit coarse counter of gated NAND latches, which hides
the counter's asynchrony from the fine phases. The readout logic forms
s = 16C + F and outputs d(k) = s(k) - s(k-1) modulo 256. Two slices driven
pseudo-differentially make the converter.

```
 vin --500R--+                          +--> sense bank (8 phases) ----------+
             |  tune_net       ring8    |                                   |
             +--[Rconn]--vtune--[8 x delay_cell]--phase 7--> cc_buffer      v
                          |                              |   counter4      readout.sv
                        [Rgnd]                           |   (A rises,     (decode, mux chain,
                          |                              |    B falls)     16C+F, difference)
                         vss                             +--> sense bank (8 counter bits) --^
 clk --> clock_driver --> 16 x sense_amp
```

## Results

The table below gives each row of the specification with its worst figure
over its corners, from the `signoff run` that `make test` made in a clean
clone of commit eda4a43 on 2026-12-22 (datasheet section 5), which ended
SIGNOFF PASS for both configurations with the four planted faults caught.
The counter core is drawn and simulated extracted; every other block is
simulated on its schematic with estimated wire loads. signoff/pending is
empty.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| ramp_slips, coarse-fine slips over a full-scale ramp | 0 | 0 slips | every corner | met |
| slice_typ, mean code at mid-scale against 16 f_VCO / f_s | 0.5 codes | 0.0018 codes | tt | met |
| power at mid-scale | 2.4 mW | 0.627 mW | tt | met |
| ring_startup, 0.8 V input | 100 ns | 7.18 ns | slow_cold | met |
| ring_mode, cycles out of order | 0 | 0 cycles | every corner | met |
| tuning_range, f_max - f_min | 500 MHz | 522.2 MHz | slow_hot | met |
| fvco_max, full-scale input | 1.8 GHz | 1.628 GHz | fast_cold | met |
| counter_settle, bit 1, share of T | 0.40 | 0.3501 | slow_hot | met, extracted |
| counter_decisions, 20 samples of 16 | 0 | 0 errors | slow_hot, slow_cold | met, extracted |
| counter_handover, fewest old or new phase-0 readings (project row) | 1 | 2 readings | slow_cold | met, extracted |
| counter_powerup, periods to count in step after power-up (project row) | 2 | 0.10 periods | slow_cold | met, extracted |
| slice_samples, codes more than one off the ring's phase (project row) | 0 | 0 errors | tt | met |
| fvco_wrap, f at -0.1 V (project row) | 1.85 GHz | 1.711 GHz | fast_cold | met |
| core_count, drawn core's count from power-up (counter_core) | 0 | 0 errors | every corner | met, extracted |
| model_agreement, model against transistors at three DC inputs | 2% | 1.294% | slow_cold | met, model |
| model_sndr, pair with third-order correction fitted at each corner, -1 dBFS, 2 MHz | 62 dB | 71.20 dB | slow_cold | met, model |
| model_sndr_stretch | 68 dB | 71.20 dB | slow_cold | met (stretch), model |
| logic_bench, failures of the readout around the model | 0 | 0 failures | Icarus | met |
| logic_reset, output bits unknown after reset | 0 | 0 bits | Icarus | met |
| flow_setup, flow_hold, worst slack, 5% derate | 0 ns | 4.983 ns, 0.063 ns | slow, fast Liberty | met |
| flow_violations, flow_period, flow_derate | 0, 8.0 ns, 5% | 0, 8.0 ns, 5% | routed readout | met |

The crossing corners (`make crossings`, doc/crossings.rst) meet every row;
the closest is counter_settle at ss with bcs passives, -40 C and -0.1 V
input (0.3882 T). The datasheet (doc/datasheet.rst) has the frequency
plan, every figure by corner, the model and its SNDR, the readout's timing,
area and power, the counter layout, the benches' CPU time, the porting
notes and the open items. The design review table is in doc/design_review.rst and
the design failures met so far in doc/failures.rst.

## Set-up

Two commands do all the set-up from a clean clone. The first simulates the
whole slice on transistors with a full-scale ramp at the typical corner; the
second runs the tests and the whole sign-off.

    make sim-typ
    make test

The project needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus
Verilog 13 with its ngspice co-simulation library, Magic (make layout),
KLayout (make layout-figure), gnuplot (doc/figures/tuning.tcl), Tcl 8.6, GNU
make, GNU time, Python 3 with numpy 2.4.6 and pytest 9.2.0 (the SNDR
measurement benches/sndr.py and its tests) and `signoff`, the sign-off command
of this workplace. The last line that `signoff run` prints is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which `make test` prints after the run.

`make logic pnr` runs the logic bench and the flow. The readout's flow bench
and `make pnr` run OpenROAD-flow-scripts from
FLOW_HOME with its ihp-sg13g2 platform, OpenROAD, Yosys with its built-in
slang front end, and KLayout for the final GDS. One run takes about 2 minutes
and 3.2 CPU-minutes on two cores.

## Layout of the repository

| Folder     | Content |
|------------|---------|
| spice/     | one SPICE subcircuit a block |
| rtl/       | readout logic and its co-simulation wrapper |
| benches/   | ngspice benches and their Tcl measurements |
| signoff/   | sign-off configurations (slice, counter core, crossings), the locked limits and the open items |
| layout/    | Magic script that draws the counter core |
| flow/      | OpenROAD flow configuration, SDC and run script of the readout |
| model/     | real-number SystemVerilog model of the slice and the pair, and its testbench |
| mk/        | make fragments: logic, layout, crossing corners, flow, datasheet |
| tests/     | tests of the measurement code, the logic bench and the model, planted faults |
| doc/       | datasheet, design review, failures, figures |

## Make targets

| Target        | Does |
|---------------|------|
| sim-typ       | ramp bench at tt |
| corners       | ramp and tune benches at every corner |
| mc-core       | mismatch runs of the coarse counter decisions |
| test          | measurement and count tests, logic bench and model tests, SNDR tests, flow tests, then `signoff run` of both configurations |
| test-sndr     | pytest tests of the SNDR measurement |
| logic         | logic bench: readout around the slice model in Icarus, with the reset test |
| model-tb      | compiles the model testbench (build/model/model_tb) |
| layout        | draws the counter core with Magic (build/layout/counter_core.gds) |
| layout-figure | redraws doc/figures/layout.png from that GDS |
| crossings     | settle, startup, tune, count and mc at the crossing corners, outside CI (`make -j 3 crossings`) |
| pnr           | readout through the kit's stock OpenROAD flow into build/flow, then its figures |
| datasheet     | redraws the tuning, ramp, settle, spectrum and layout figures in doc/figures from a sign-off run folder (`RUN`, default build/signoff/phedgecount) |
| model-check   | model bench at tt: tune steps, .noise, the slice at three inputs, the model's agreement and SNDR (about 5 CPU-minutes) |
