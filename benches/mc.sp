* mc bench: coarse-fine decisions at maximum frequency, sampled across the hand-over of phase 7
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/bank_nine.sp

* supply and full-scale input
vdd   vdd  0 {vdd}
vhalf half 0 {vdd/2}
vsrc  src  0 dc 0
rsrc  src  vin 500

* digital levels
.model clock_logic adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model ring_logic  adc_bridge (in_low=-1e-3 in_high=1e-3 rise_delay=1e-12 fall_delay=1e-12)
.model clock_out   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100e-12 t_fall=100e-12)
.model buffer0     d_buffer   (rise_delay=1e-12 fall_delay=1e-12)
.model invert      d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model or2         d_or       (rise_delay=1e-12 fall_delay=1e-12)

* base sample, 100 ps edges
* It resets the readout and takes s(0); the pass-2 instants follow from it.
.param e0=3n
vbase base 0 pwl(0 0 {e0} 0 {e0+100p} {vdd} {e0+1.1n} {vdd} {e0+1.2n} 0)
abase [base] [dbase] clock_logic
vrst  rst_src 0 pwl(0 0 {e0+0.5n} 0 {e0+0.6n} {vdd})
rrst  rst_src rst_n 2k
crst  rst_n 0 5f

* clock through 50 ohm
aclock [dclock] [clk_src] clock_out
rclk   clk_src clk 50

* ring, counter and amplifiers
xs vin clk f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice_nine

* placement parameters, set by pass 1
* d1..d16 run from the trigger crossing to the instant's digital edge; half
* is 1 where the trigger is the opposite crossing half a period earlier,
* 2 where it is the same kind a period earlier.
.param pass=1 half=1 gap=2n tap=150p

* planned centre of the instants against their crossing
* The phase-7 amplifier flips about 60 ps ahead of the crossing at the slow
* corners, where the counter rows are held; a faster corner moves it (--at).
.param flip=-70p
.csparam centre={flip}
.param d1=0.5n d2=0.5n d3=0.5n d4=0.5n d5=0.5n d6=0.5n d7=0.5n d8=0.5n
.param d9=0.5n d10=0.5n d11=0.5n d12=0.5n d13=0.5n d14=0.5n d15=0.5n d16=0.5n

* one scored instant
* It arms a window gap after the previous pulse, takes the first trigger
* crossing in it, holds its pulse for 1.1 ns and stays cleared until the
* window closes.
.subckt instant previous trigger one pulse delay=0.5n
.model arm_window d_buffer (rise_delay={gap} fall_delay={gap+2.2n})
.model hold       d_buffer (rise_delay=1.1n fall_delay=3.5n)
.model fire       d_dff    (clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aarm   previous armed arm_window
aidle  armed    idle  invert
ahold  pulse    held  hold
aclear [idle held] clear or2
afire  one trigger NULL clear pulse NULL fire
.ends instant

.if (pass == 1)
abaseonly dbase dclock buffer0
.else
* scored instants
* Each instant's clock edge is fired by the ring's own crossing of the
* counter's clock phase (n7 - p7), a half or whole period ahead, so the
* clock pulses that slow the ring cannot move the instants off their
* planned offsets.
bselect select 0 v=v(xs.n7)-v(xs.p7)
aselect [select] [high7] ring_logic
alow7   high7 low7 invert
.if (half == 1)
atrigr  low7  trig_rise buffer0
atrigf  high7 trig_fall buffer0
.else
atrigr  high7 trig_rise buffer0
atrigf  low7  trig_fall buffer0
.endif
apullup one pullup
.model pullup     d_pullup
xinstant1  dbase trig_rise one q1  instant delay={d1}
xinstant2  q1    trig_rise one q2  instant delay={d2}
xinstant3  q2    trig_rise one q3  instant delay={d3}
xinstant4  q3    trig_rise one q4  instant delay={d4}
xinstant5  q4    trig_rise one q5  instant delay={d5}
xinstant6  q5    trig_rise one q6  instant delay={d6}
xinstant7  q6    trig_rise one q7  instant delay={d7}
xinstant8  q7    trig_rise one q8  instant delay={d8}
xinstant9  q8    trig_fall one q9  instant delay={d9}
xinstant10 q9    trig_fall one q10 instant delay={d10}
xinstant11 q10   trig_fall one q11 instant delay={d11}
xinstant12 q11   trig_fall one q12 instant delay={d12}
xinstant13 q12   trig_fall one q13 instant delay={d13}
xinstant14 q13   trig_fall one q14 instant delay={d14}
xinstant15 q14   trig_fall one q15 instant delay={d15}
xinstant16 q15   trig_fall one q16 instant delay={d16}

* readout flush, 2.2 ns after the last instant and 1.5 ns apart
.model flush1 d_buffer (rise_delay=2.2n fall_delay=2.2n)
.model flush2 d_buffer (rise_delay=3.7n fall_delay=3.7n)
.model flush3 d_buffer (rise_delay=5.2n fall_delay=5.2n)
.model flush4 d_buffer (rise_delay=5.6n fall_delay=5.6n)
aflush1 q16 fl1 flush1
aflush2 q16 fl2 flush2
aflush3 q16 fl3 flush3
aflush4 q16 fl4 flush4
adone [fl4] [done] clock_out
rdone done 0 1meg

.model or_clock d_or (rise_delay=1e-12 fall_delay=1e-12)
aclockor [dbase q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 fl1 fl2 fl3] dclock or_clock

* phases 0 to 6, sampled ideally
* Their amplifiers stay as input stages in the bank, so their decisions are
* taken by ideal latches as long after the pin instant as the planned
* centre lies before the crossing, near where the phase-7 amplifier flips.
* A latch off by some picoseconds moves the fine code by one step at most,
* which the score allows.
bphase0 phase0 0 v=v(xs.p0)-v(xs.n0)
bphase1 phase1 0 v=v(xs.p1)-v(xs.n1)
bphase2 phase2 0 v=v(xs.p2)-v(xs.n2)
bphase3 phase3 0 v=v(xs.p3)-v(xs.n3)
bphase4 phase4 0 v=v(xs.p4)-v(xs.n4)
bphase5 phase5 0 v=v(xs.p5)-v(xs.n5)
bphase6 phase6 0 v=v(xs.p6)-v(xs.n6)
aphases [phase0 phase1 phase2 phase3 phase4 phase5 phase6] [high0 high1 high2 high3 high4 high5 high6] ring_logic
.model aperture d_buffer (rise_delay={tap} fall_delay={tap})
.model fine_latch d_dff (clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
asample dclock sample aperture
afine0 high0 sample NULL NULL df0 NULL fine_latch
afine1 high1 sample NULL NULL df1 NULL fine_latch
afine2 high2 sample NULL NULL df2 NULL fine_latch
afine3 high3 sample NULL NULL df3 NULL fine_latch
afine4 high4 sample NULL NULL df4 NULL fine_latch
afine5 high5 sample NULL NULL df5 NULL fine_latch
afine6 high6 sample NULL NULL df6 NULL fine_latch

* readout
* The co-simulated readout cannot be restarted after a transient, so it is
* left out of the first pass. It has no timed events of its own: a
* co-simulated model with internal delays stops ngspice with a time
* reversal when a transient step is retried across one of them.
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model readout   d_cosim    (simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/cosim/readout_cosim"])
abridge_in [clk rst_n f7 ca4 ca3 ca2 ca1 cb4 cb3 cb2 cb1]
+          [dclk drst df7 da4 da3 da2 da1 db4 db3 db2 db1] clock_logic
areadout   [dclk drst df7 df6 df5 df4 df3 df2 df1 df0 da4 da3 da2 da1 db4 db3 db2 db1]
+          [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] readout
abridge_out [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] to_analog
.endif

* ring kicked, counter ports in a consistent state (count 0, phase 0 low)
.ic v(xs.p0)=0 v(xs.n0)={vdd} v(xs.xring.xaid.det)={vdd}
.ic v(xs.qa1)=0 v(xs.qab1)={vdd} v(xs.qb1)=0 v(xs.qbb1)={vdd}
.ic v(xs.qa2)=0 v(xs.qab2)={vdd} v(xs.qb2)=0 v(xs.qbb2)={vdd}
.ic v(xs.qa3)=0 v(xs.qab3)={vdd} v(xs.qb3)=0 v(xs.qbb3)={vdd}
.ic v(xs.qa4)=0 v(xs.qab4)={vdd} v(xs.qb4)=0 v(xs.qbb4)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* The figures are counts against this run's own waveform, so both passes
* use the default relative tolerance and keep the default truncation
* tolerance that ngspice would lower for the bridges.
option reltol=1e-3
set xtrtol=7

* pass 1: clock lag and ring period
* lag runs from a digital clock edge to its crossing at the phase-7
* amplifier's pin. The period is taken a nanosecond after the base pulse,
* once the ring has recovered from it.
save v(clk_src) v(half) v(xs.xbank.clk7) v(xs.p7) v(xs.n7)
tran 20p 8n 0 uic
meas tran tsource when v(clk_src)=v(half) rise=1
meas tran tpin when v(xs.xbank.clk7)=v(half) rise=1
meas tran tfirst when v(xs.n7)=v(xs.p7) td=5.2n rise=1
meas tran tsecond when v(xs.n7)=v(xs.p7) td=5.2n rise=2
meas tran tfall1 when v(xs.n7)=v(xs.p7) td=5.2n fall=1
meas tran tfall2 when v(xs.n7)=v(xs.p7) td=5.2n fall=2
let lag = tpin - tsource + 50p
let period = tsecond - tfirst

* the clock phase's high and low times differ by some tens of picoseconds
let high = tfall1 - tfirst
if high lt 0
  let high = tfall2 - tfirst
end
let low = period - high
let shorter = high
if low lt high
  let shorter = low
end
let lag_ps = lag*1e12
let period_ps = period*1e12
echo "first_pass_period_ps = $&period_ps"
echo "clock_lag_ps = $&lag_ps"

* trigger a half period ahead where the delay that remains is long enough
let halves = 1
if shorter + centre - 38.5p - lag lt 50p
  let halves = 2
end
echo "trigger_half_periods = $&halves"

* pass 2 instants
* The first eight instants belong to rising crossings of n7 - p7, which
* toggle A, and the last eight to falling ones, which keeps them closer than alternate kinds. The
* eight of a kind are planned 11 ps apart within 38.5 ps of the centre.
* They land up to some 20 ps later, because a trigger crossing is seen at
* the first time point past it, so at the slow corners (centre 70 ps before
* the crossing) they straddle the flip 45 to 80 ps before it.
let shortest = 1
let longest = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let rank = $k - 1 - 8*floor(($k - 1)/8)
  let pair = floor(rank/2)
  let offset = centre + (2*(rank - 2*pair) - 1)*(5.5p + 11p*pair)
  let lead = period
  if halves eq 1
    let lead = high
    if $k le 8
      let lead = low
    end
  end
  let delay = lead + offset - lag
  alterparam d$k = $&delay
  let planned_ps = offset*1e12
  echo "planned_offset_ps_$k = $&planned_ps"
  if delay lt shortest
    let shortest = delay
  end
  if delay gt longest
    let longest = delay
  end
end

* instants at least 2.05 ns apart at the pin
let spacing = 2.05n - shortest
if spacing lt 1.5n
  let spacing = 1.5n
end
let aperture = lag - centre
alterparam half = $&halves
alterparam gap = $&spacing
alterparam tap = $&aperture
let tend = 3.2n + 16*(spacing + 2*period + longest) + 7n + lag

* pass 2, with the readout, stopped once the flush has ended
alterparam pass = 2
reset
save v(clk) v(half) v(valid) v(f7) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(xs.xbank.clk7) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
stop when v(done) > 0.5
tran 20p $&tend 0 uic
wrdata mc_wave v(clk) v(half) v(valid) v(f7) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk7) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
.endc
.end
