* hold bench: counter hold after the selecting sample and codes, -0.1 V to vdd
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/bank_nine.sp

* =============================================================================
* Supply, input levels and clock
* =============================================================================

vdd   vdd  0 {vdd}
vhalf half 0 {vdd/2}

* The input steps through the four levels, each step taken by the bench's
* own sequence below, and reaches the network through 500 ohm.
.param level1=-0.1 level2=0.8 level3=0.9 level4={vdd}
.model step_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=100e-12 t_fall=100e-12)
astep [begin2 begin3 begin4] [step2 step3 step4] step_out
bsrc  src 0 v={level1} + ({level2}-{level1})*v(step2) + ({level3}-{level2})*v(step3) + ({level4}-{level3})*v(step4)
rsrc  src vin 500

* digital levels
.model clock_logic adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model ring_logic  adc_bridge (in_low=-1e-3 in_high=1e-3 rise_delay=1e-12 fall_delay=1e-12)
.model clock_out   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100e-12 t_fall=100e-12)
.model buffer0     d_buffer   (rise_delay=1e-12 fall_delay=1e-12)
.model invert      d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model or2         d_or       (rise_delay=1e-12 fall_delay=1e-12)
.model xor2        d_xor      (rise_delay=1e-12 fall_delay=1e-12)
.model latch       d_dff      (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model pullup      d_pullup
apullup one pullup

* base sample, 100 ps edges
* It resets the readout and takes s(0) at the first level.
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

* ring phases and the counter's clock phase
bphase0 phase0 0 v=v(xs.p0)-v(xs.n0)
bphase1 phase1 0 v=v(xs.p1)-v(xs.n1)
bphase2 phase2 0 v=v(xs.p2)-v(xs.n2)
bphase3 phase3 0 v=v(xs.p3)-v(xs.n3)
bphase4 phase4 0 v=v(xs.p4)-v(xs.n4)
bphase5 phase5 0 v=v(xs.p5)-v(xs.n5)
bphase6 phase6 0 v=v(xs.p6)-v(xs.n6)
bphase7 phase7 0 v=v(xs.p7)-v(xs.n7)
bselect select 0 v=v(xs.n7)-v(xs.p7)

* =============================================================================
* Parameters set by pass 1
* =============================================================================

* Each level starts settle after its input step. dK runs from instant K's
* trigger crossing to its digital clock edge, and wK is how long it waits
* for that crossing before it fires anyway. riseLJ and fallLJ weight phase
* J in the trigger of level L's instants on rising and falling crossings of
* n7 - p7, and skewL = -1 holds both triggers low at a level where pass 1
* found the ring stopped.
.param pass=1 gap=2n tap=150p settle=6n

* planned centre of the instants against their crossing at -0.1 V
* The phase-7 amplifier flips about 60 ps ahead of the crossing there at
* the slow corners; a faster corner moves it (--at), as in the mc bench.
.param flip=-70p
.csparam centre={flip}
.csparam settle_time={settle}
.param d1=0.5n d2=0.5n d3=0.5n d4=0.5n d5=0.5n d6=0.5n d7=0.5n d8=0.5n
.param d9=0.5n d10=0.5n d11=0.5n d12=0.5n d13=0.5n d14=0.5n d15=0.5n d16=0.5n
.param d17=0.5n d18=0.5n d19=0.5n d20=0.5n d21=0.5n d22=0.5n d23=0.5n d24=0.5n
.param d25=0.5n d26=0.5n d27=0.5n d28=0.5n d29=0.5n d30=0.5n d31=0.5n d32=0.5n
.param w1=3n w2=3n w3=3n w4=3n w5=3n w6=3n w7=3n w8=3n
.param w9=3n w10=3n w11=3n w12=3n w13=3n w14=3n w15=3n w16=3n
.param w17=3n w18=3n w19=3n w20=3n w21=3n w22=3n w23=3n w24=3n
.param w25=3n w26=3n w27=3n w28=3n w29=3n w30=3n w31=3n w32=3n
.param rise10=0 rise11=0 rise12=0 rise13=0 rise14=0 rise15=0 rise16=0 rise17=0 skew1=-1
.param fall10=0 fall11=0 fall12=0 fall13=0 fall14=0 fall15=0 fall16=0 fall17=0
.param rise20=0 rise21=0 rise22=0 rise23=0 rise24=0 rise25=0 rise26=0 rise27=0 skew2=-1
.param fall20=0 fall21=0 fall22=0 fall23=0 fall24=0 fall25=0 fall26=0 fall27=0
.param rise30=0 rise31=0 rise32=0 rise33=0 rise34=0 rise35=0 rise36=0 rise37=0 skew3=-1
.param fall30=0 fall31=0 fall32=0 fall33=0 fall34=0 fall35=0 fall36=0 fall37=0
.param rise40=0 rise41=0 rise42=0 rise43=0 rise44=0 rise45=0 rise46=0 rise47=0 skew4=-1
.param fall40=0 fall41=0 fall42=0 fall43=0 fall44=0 fall45=0 fall46=0 fall47=0

.if (pass == 1)
* =============================================================================
* Pass 1: three crossings of n7 - p7 at each level
* =============================================================================
* A level is measured from settle after its step (5.2 ns at the first, once
* the ring has recovered from the base pulse) and ends at its third crossing
* of the counter's clock phase, or limitL later where the ring is too slow
* or stopped. Just after the step to vdd the ring at slow_cold runs a
* period of some 28 ns and slower still while its rail settles, so the
* last level waits up to 100 ns.
.param limit1=10n limit2=30n limit3=40n limit4=100n
.model settle_time d_buffer (rise_delay={settle} fall_delay=1e-12)
.model first_arm   d_buffer (rise_delay=2.2n fall_delay=2.2n)
.model edge_width  d_buffer (rise_delay=5e-12 fall_delay=5e-12)
.model count       d_dff    (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model timeout1    d_buffer (rise_delay={limit1} fall_delay=1e-12)
.model timeout2    d_buffer (rise_delay={limit2} fall_delay=1e-12)
.model timeout3    d_buffer (rise_delay={limit3} fall_delay=1e-12)
.model timeout4    d_buffer (rise_delay={limit4} fall_delay=1e-12)
abaseonly dbase dclock buffer0

* every crossing of n7 - p7 as a short pulse
aselect [select] [high7] ring_logic
adelay7 high7 late7 edge_width
aedge7  [high7 late7] edge7 xor2

* level sequence
afirst  dbase armed1 first_arm
aarm1   one armed1 NULL NULL arm1 NULL latch
abegin2 end1 begin2 buffer0
abegin3 end2 begin3 buffer0
abegin4 end3 begin4 buffer0
aarm2   begin2 arm2 settle_time
aarm3   begin3 arm3 settle_time
aarm4   begin4 arm4 settle_time
acount1a one  edge7 NULL idle1 count1a NULL count
acount1b count1a edge7 NULL idle1 count1b NULL count
acount1c count1b edge7 NULL idle1 count1c NULL count
aidle1   arm1 idle1 invert
atimeout1 arm1 late1 timeout1
aend1    [count1c late1] end1 or2

acount2a one  edge7 NULL idle2 count2a NULL count
acount2b count2a edge7 NULL idle2 count2b NULL count
acount2c count2b edge7 NULL idle2 count2c NULL count
aidle2   arm2 idle2 invert
atimeout2 arm2 late2 timeout2
aend2    [count2c late2] end2 or2

acount3a one  edge7 NULL idle3 count3a NULL count
acount3b count3a edge7 NULL idle3 count3b NULL count
acount3c count3b edge7 NULL idle3 count3c NULL count
aidle3   arm3 idle3 invert
atimeout3 arm3 late3 timeout3
aend3    [count3c late3] end3 or2

acount4a one  edge7 NULL idle4 count4a NULL count
acount4b count4a edge7 NULL idle4 count4b NULL count
acount4c count4b edge7 NULL idle4 count4c NULL count
aidle4   arm4 idle4 invert
atimeout4 arm4 late4 timeout4
aend4    [count4c late4] end4 or2
athird [count1c count2c count3c count4c] [third1 third2 third3 third4] step_out
adone  [end4] [done] clock_out
rdone  done 0 1meg

.else
* =============================================================================
* Pass 2: instants across the hand-over at each level
* =============================================================================

* one scored instant
* Once the previous instant has fired and gap has passed, and its level has
* started, it fires on the first rising edge of its trigger after delay, or
* after window where no edge comes. Its pulse lasts 1.1 ns.
.subckt instant previous start trigger one pulse delay=0.5n window=3n
.model after_gap d_buffer (rise_delay={gap} fall_delay={gap})
.model timeout   d_buffer (rise_delay={window} fall_delay=1e-12)
.model held_time d_buffer (rise_delay=1.1n fall_delay=1e-12)
.model fire      d_dff    (clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model latch     d_dff    (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model gate      d_and    (rise_delay=1e-12 fall_delay=1e-12)
.model either    d_or     (rise_delay=1e-12 fall_delay=1e-12)
.model invert    d_inverter (rise_delay=1e-12 fall_delay=1e-12)
aafter    previous after after_gap
aready    one after NULL NULL ready NULL latch
ago       [ready start] go gate
aarmed    one go NULL held armed NULL latch
aidle     armed idle invert
alate     armed late timeout
afire     one trigger NULL clear fired NULL fire
afallback one late NULL clear fallen NULL latch
apulse    [fired fallen] pulse either
aheld     pulse held held_time
aclear    [idle held] clear either
.ends instant

* level sequence
* A level starts 1.5 ns after its predecessor's last instant and arms its
* first instant settle later.
.model level_gap   d_buffer (rise_delay=1.5n fall_delay=1.5n)
.model settle_time d_buffer (rise_delay={settle} fall_delay=1e-12)
aafter8  q8  after8  level_gap
aafter16 q16 after16 level_gap
aafter24 q24 after24 level_gap
abegin2  one after8  NULL NULL begin2 NULL latch
abegin3  one after16 NULL NULL begin3 NULL latch
abegin4  one after24 NULL NULL begin4 NULL latch
astart2  begin2 start2 settle_time
astart3  begin3 start3 settle_time
astart4  begin4 start4 settle_time
abuffer1 one start1 buffer0

* triggers
* Each instant is fired by the crossing of a phase a few stages ahead of its
* own crossing of n7 - p7, so that the clock pulses that slow the ring fall
* outside the interval that pass 1 timed.
brise1 rise1 0 v={skew1} + {rise10}*v(phase0) + {rise11}*v(phase1) + {rise12}*v(phase2) + {rise13}*v(phase3) + {rise14}*v(phase4) + {rise15}*v(phase5) + {rise16}*v(phase6) + {rise17}*v(phase7)
bfall1 fall1 0 v={skew1} + {fall10}*v(phase0) + {fall11}*v(phase1) + {fall12}*v(phase2) + {fall13}*v(phase3) + {fall14}*v(phase4) + {fall15}*v(phase5) + {fall16}*v(phase6) + {fall17}*v(phase7)
brise2 rise2 0 v={skew2} + {rise20}*v(phase0) + {rise21}*v(phase1) + {rise22}*v(phase2) + {rise23}*v(phase3) + {rise24}*v(phase4) + {rise25}*v(phase5) + {rise26}*v(phase6) + {rise27}*v(phase7)
bfall2 fall2 0 v={skew2} + {fall20}*v(phase0) + {fall21}*v(phase1) + {fall22}*v(phase2) + {fall23}*v(phase3) + {fall24}*v(phase4) + {fall25}*v(phase5) + {fall26}*v(phase6) + {fall27}*v(phase7)
brise3 rise3 0 v={skew3} + {rise30}*v(phase0) + {rise31}*v(phase1) + {rise32}*v(phase2) + {rise33}*v(phase3) + {rise34}*v(phase4) + {rise35}*v(phase5) + {rise36}*v(phase6) + {rise37}*v(phase7)
bfall3 fall3 0 v={skew3} + {fall30}*v(phase0) + {fall31}*v(phase1) + {fall32}*v(phase2) + {fall33}*v(phase3) + {fall34}*v(phase4) + {fall35}*v(phase5) + {fall36}*v(phase6) + {fall37}*v(phase7)
brise4 rise4 0 v={skew4} + {rise40}*v(phase0) + {rise41}*v(phase1) + {rise42}*v(phase2) + {rise43}*v(phase3) + {rise44}*v(phase4) + {rise45}*v(phase5) + {rise46}*v(phase6) + {rise47}*v(phase7)
bfall4 fall4 0 v={skew4} + {fall40}*v(phase0) + {fall41}*v(phase1) + {fall42}*v(phase2) + {fall43}*v(phase3) + {fall44}*v(phase4) + {fall45}*v(phase5) + {fall46}*v(phase6) + {fall47}*v(phase7)
atriggers [rise1 fall1 rise2 fall2 rise3 fall3 rise4 fall4]
+         [trig_rise1 trig_fall1 trig_rise2 trig_fall2 trig_rise3 trig_fall3 trig_rise4 trig_fall4] ring_logic

* instants, alternately on rising and falling crossings
* level 1
xinstant1  dbase start1 trig_rise1 one q1  instant delay={d1} window={w1}
xinstant2  q1    one    trig_fall1 one q2  instant delay={d2} window={w2}
xinstant3  q2    one    trig_rise1 one q3  instant delay={d3} window={w3}
xinstant4  q3    one    trig_fall1 one q4  instant delay={d4} window={w4}
xinstant5  q4    one    trig_rise1 one q5  instant delay={d5} window={w5}
xinstant6  q5    one    trig_fall1 one q6  instant delay={d6} window={w6}
xinstant7  q6    one    trig_rise1 one q7  instant delay={d7} window={w7}
xinstant8  q7    one    trig_fall1 one q8  instant delay={d8} window={w8}

* level 2
xinstant9  q8    start2 trig_rise2 one q9  instant delay={d9} window={w9}
xinstant10 q9    one    trig_fall2 one q10 instant delay={d10} window={w10}
xinstant11 q10   one    trig_rise2 one q11 instant delay={d11} window={w11}
xinstant12 q11   one    trig_fall2 one q12 instant delay={d12} window={w12}
xinstant13 q12   one    trig_rise2 one q13 instant delay={d13} window={w13}
xinstant14 q13   one    trig_fall2 one q14 instant delay={d14} window={w14}
xinstant15 q14   one    trig_rise2 one q15 instant delay={d15} window={w15}
xinstant16 q15   one    trig_fall2 one q16 instant delay={d16} window={w16}

* level 3
xinstant17 q16   start3 trig_rise3 one q17 instant delay={d17} window={w17}
xinstant18 q17   one    trig_fall3 one q18 instant delay={d18} window={w18}
xinstant19 q18   one    trig_rise3 one q19 instant delay={d19} window={w19}
xinstant20 q19   one    trig_fall3 one q20 instant delay={d20} window={w20}
xinstant21 q20   one    trig_rise3 one q21 instant delay={d21} window={w21}
xinstant22 q21   one    trig_fall3 one q22 instant delay={d22} window={w22}
xinstant23 q22   one    trig_rise3 one q23 instant delay={d23} window={w23}
xinstant24 q23   one    trig_fall3 one q24 instant delay={d24} window={w24}

* level 4
xinstant25 q24   start4 trig_rise4 one q25 instant delay={d25} window={w25}
xinstant26 q25   one    trig_fall4 one q26 instant delay={d26} window={w26}
xinstant27 q26   one    trig_rise4 one q27 instant delay={d27} window={w27}
xinstant28 q27   one    trig_fall4 one q28 instant delay={d28} window={w28}
xinstant29 q28   one    trig_rise4 one q29 instant delay={d29} window={w29}
xinstant30 q29   one    trig_fall4 one q30 instant delay={d30} window={w30}
xinstant31 q30   one    trig_rise4 one q31 instant delay={d31} window={w31}
xinstant32 q31   one    trig_fall4 one q32 instant delay={d32} window={w32}
* readout flush, 2.2 ns after the last instant and 1.5 ns apart
.model flush1 d_buffer (rise_delay=2.2n fall_delay=2.2n)
.model flush2 d_buffer (rise_delay=3.7n fall_delay=3.7n)
.model flush3 d_buffer (rise_delay=5.2n fall_delay=5.2n)
.model flush4 d_buffer (rise_delay=5.6n fall_delay=5.6n)
aflush1 q32 fl1 flush1
aflush2 q32 fl2 flush2
aflush3 q32 fl3 flush3
aflush4 q32 fl4 flush4
adone [fl4] [done] clock_out
rdone done 0 1meg

.model or_clock d_or (rise_delay=1e-12 fall_delay=1e-12)
aclockor [dbase q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 fl1 fl2 fl3] dclock or_clock

* phases 0 to 6, sampled ideally
* Their amplifiers stay as input stages in the bank, so their decisions are
* taken by ideal latches as long after the pin instant as the planned
* centre lies before the crossing. A latch off by some picoseconds moves
* the fine code by one step at most, which the score allows. A stalled ring
* can rest with one phase within a millivolt of zero, so these latches
* decide from 1 uV, where a real amplifier's offset would decide.
.model phase_logic adc_bridge (in_low=-1e-6 in_high=1e-6 rise_delay=1e-12 fall_delay=1e-12)
aphases [phase0 phase1 phase2 phase3 phase4 phase5 phase6] [high0 high1 high2 high3 high4 high5 high6] phase_logic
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
* left out of the first pass.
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
option reltol=1e-3
set xtrtol=7

* =============================================================================
* Pass 1: clock lag, and at each level the crossings of n7 - p7 and the
* lead of every phase ahead of them
* =============================================================================
* lag runs from a digital clock edge to its crossing at the phase-7
* amplifier's pin.
set seven = 7
save v(clk_src) v(half) v(done) v(xs.xbank.clk7) v(step2) v(step3) v(step4) v(third1) v(third2) v(third3) v(third4) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
stop when v(done) > 0.5
tran 20p 300n 0 uic
meas tran tsource when v(clk_src)=v(half) rise=1
meas tran tpin when v(xs.xbank.clk7)=v(half) rise=1
let lag = tpin - tsource + 50p
let lag_ps = lag*1e12
echo "clock_lag_ps = $&lag_ps"

* level starts
let start1 = 5.2n
meas tran start2 when v(step2)=0.5 rise=1
meas tran start3 when v(step3)=0.5 rise=1
meas tran start4 when v(step4)=0.5 rise=1
let start2 = start2 + settle_time
let start3 = start3 + settle_time
let start4 = start4 + settle_time

* Instants of one kind are spread around the centre in steps that widen
* with the period, because the amplifier's offset moves its flip by the
* offset over the slope of n7 - p7, up to some 50 ps either way at vdd and
* -40 C. On the slower edges above full scale the amplifier flips about
* 30 ps closer to the crossing than at -0.1 V, so their centre is moved by
* that much. The earliest instant must still lie 30 ps after its trigger.
let period1 = 1n
let shortest = 1
foreach level 1 2 3 4
  let seen = v(third$level)
  let seen = seen[length(seen)-1]
  let ts = start$level
  if seen gt 0.5
    meas tran r1 when v(xs.n7)=v(xs.p7) rise=1 td=$&ts
    meas tran f1 when v(xs.n7)=v(xs.p7) fall=1 td=$&ts
    if r1 lt f1
      meas tran r2 when v(xs.n7)=v(xs.p7) rise=2 td=$&ts
      let period = r2 - r1
      let rstart = f1
      let rend = r2
      let fstart = r1
      let fend = f1
    else
      meas tran f2 when v(xs.n7)=v(xs.p7) fall=2 td=$&ts
      let period = f2 - f1
      let rstart = f1
      let rend = r1
      let fstart = r1
      let fend = f2
    end
    if $level eq 1
      let period1 = period
    end
    let spacing = 15p + 4p*(period - period1)/1n
    let middle = centre
    if $level gt 1
      let middle = centre + 30p
    end
    let need = lag - middle + 1.5*spacing + 30p
    alterparam skew$level = 0

    * rise-kind trigger: the falling crossing of the nearest phase whose
    * lead is long enough, else the opposite crossing of n7 - p7, else the
    * same crossing a period earlier
    let kind = 0
    foreach j 6 5 4 3 2 1 0
      if kind eq 0
        meas tran cross when v(xs.p$j)=v(xs.n$j) fall=1 td=$&rstart
        let lead = rend - cross
        if lead ge need
          if lead lt rend - rstart
            let kind = 7 - $j
            let leadrise = lead
            alterparam rise$level$j = -1
          end
        end
      end
    end
    if kind eq 0
      let lead = rend - rstart
      if lead ge need
        let kind = 8
        let leadrise = lead
        alterparam rise$level$seven = 1
      end
    end
    if kind eq 0
      let kind = 16
      let leadrise = period
      alterparam rise$level$seven = -1
    end
    let stagesrise = kind

    * fall-kind trigger, the mirror image
    let kind = 0
    foreach j 6 5 4 3 2 1 0
      if kind eq 0
        meas tran cross when v(xs.p$j)=v(xs.n$j) rise=1 td=$&fstart
        let lead = fend - cross
        if lead ge need
          if lead lt fend - fstart
            let kind = 7 - $j
            let leadfall = lead
            alterparam fall$level$j = 1
          end
        end
      end
    end
    if kind eq 0
      let lead = fend - fstart
      if lead ge need
        let kind = 8
        let leadfall = lead
        alterparam fall$level$seven = -1
      end
    end
    if kind eq 0
      let kind = 16
      let leadfall = period
      alterparam fall$level$seven = 1
    end
    let stagesfall = kind

    let period_ps = period*1e12
    let spacing_ps = spacing*1e12
    let leadrise_ps = leadrise*1e12
    let leadfall_ps = leadfall*1e12
    echo "level $level: period $&period_ps ps, spacing $&spacing_ps ps, triggers $&stagesrise and $&stagesfall stages ahead, leads $&leadrise_ps and $&leadfall_ps ps"

    * eight instants, rising and falling crossings in turn
    foreach rank 0 1 2 3 4 5 6 7
      let index = ($level - 1)*8 + $rank + 1
      let pair = floor($rank/2)
      let side = 2*(pair - 2*floor(pair/2)) - 1
      let offset = middle + side*(0.5 + floor(pair/2))*spacing
      let lead = leadrise
      if $rank - 2*floor($rank/2) eq 1
        let lead = leadfall
      end
      let delay = lead + offset - lag
      let window = period + delay + 1n
      alterparam d$&index = $&delay
      alterparam w$&index = $&window
      let offset_ps = offset*1e12
      echo "planned_offset_ps_$&index = $&offset_ps"
      if delay lt shortest
        let shortest = delay
      end
    end
  else
    * A level whose ring did not cross three times keeps its triggers low,
    * so that its instants fire on their windows alone.
    echo "level $level: fewer than three crossings of n7 - p7, instants timed"
    foreach rank 0 1 2 3 4 5 6 7
      let index = ($level - 1)*8 + $rank + 1
      alterparam d$&index = 1e-12
      alterparam w$&index = 4n
    end
  end
end

* instants at least 2.05 ns apart at the pin
let spacing = 2.05n - shortest
if spacing lt 1.5n
  let spacing = 1.5n
end
let aperture = lag - centre
alterparam gap = $&spacing
alterparam tap = $&aperture

* =============================================================================
* Pass 2, with the readout, stopped once the flush has ended
* =============================================================================
alterparam pass = 2
reset
save v(clk) v(half) v(valid) v(f7) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done) v(step2) v(step3) v(step4) v(xs.xbank.clk7) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
stop when v(done) > 0.5
tran 20p 1u 0 uic
wrdata hold_wave v(clk) v(half) v(valid) v(f7) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(step2) v(step3) v(step4) v(xs.xbank.clk7) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
.endc
.end
