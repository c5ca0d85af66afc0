* mc bench: coarse-fine decisions at maximum frequency, sampled across the phase-0 hand-over
.include spice/ring8.sp
.include spice/sense_bank.sp
.include spice/bank_route.sp
.include spice/slice.sp

* supply and full-scale input
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vsrc src 0 dc 0
rsrc src vin 500

* sampling clock, 100 ps edges through 50 ohm
* e0 resets the readout and takes the base sample, e1 to e16 are the
* sixteen scored instants and e17 to e19 flush the readout, whose own
* decisions are not scored and may come 1.5 ns apart. The first pass clocks
* at e0 alone and finds the ring's edges; the others wait beyond its end
* until the second pass places them.
.param e0=3n
.param e1=205n e2=210n e3=215n e4=220n e5=225n
.param e6=230n e7=235n e8=240n e9=245n e10=250n
.param e11=255n e12=260n e13=265n e14=270n e15=275n
.param e16=280n e17=285n e18=290n e19=295n
vclk clk_src 0 pwl(0 0 {e0} 0 {e0+100p} {vdd} {e0+1.1n} {vdd} {e0+1.2n} 0
+ {e1} 0 {e1+100p} {vdd} {e1+1.1n} {vdd} {e1+1.2n} 0
+ {e2} 0 {e2+100p} {vdd} {e2+1.1n} {vdd} {e2+1.2n} 0
+ {e3} 0 {e3+100p} {vdd} {e3+1.1n} {vdd} {e3+1.2n} 0
+ {e4} 0 {e4+100p} {vdd} {e4+1.1n} {vdd} {e4+1.2n} 0
+ {e5} 0 {e5+100p} {vdd} {e5+1.1n} {vdd} {e5+1.2n} 0
+ {e6} 0 {e6+100p} {vdd} {e6+1.1n} {vdd} {e6+1.2n} 0
+ {e7} 0 {e7+100p} {vdd} {e7+1.1n} {vdd} {e7+1.2n} 0
+ {e8} 0 {e8+100p} {vdd} {e8+1.1n} {vdd} {e8+1.2n} 0
+ {e9} 0 {e9+100p} {vdd} {e9+1.1n} {vdd} {e9+1.2n} 0
+ {e10} 0 {e10+100p} {vdd} {e10+1.1n} {vdd} {e10+1.2n} 0
+ {e11} 0 {e11+100p} {vdd} {e11+1.1n} {vdd} {e11+1.2n} 0
+ {e12} 0 {e12+100p} {vdd} {e12+1.1n} {vdd} {e12+1.2n} 0
+ {e13} 0 {e13+100p} {vdd} {e13+1.1n} {vdd} {e13+1.2n} 0
+ {e14} 0 {e14+100p} {vdd} {e14+1.1n} {vdd} {e14+1.2n} 0
+ {e15} 0 {e15+100p} {vdd} {e15+1.1n} {vdd} {e15+1.2n} 0
+ {e16} 0 {e16+100p} {vdd} {e16+1.1n} {vdd} {e16+1.2n} 0
+ {e17} 0 {e17+100p} {vdd} {e17+1.1n} {vdd} {e17+1.2n} 0
+ {e18} 0 {e18+100p} {vdd} {e18+1.1n} {vdd} {e18+1.2n} 0
+ {e19} 0 {e19+100p} {vdd} {e19+1.1n} {vdd} {e19+1.2n} 0)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {e0+0.5n} 0 {e0+0.6n} {vdd})
rrst rst_src rst_n 2k
crst rst_n 0 5f

* slice and readout
xs vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice
* The co-simulated readout cannot be restarted after a transient, so it is
* left out of the first pass. It has no timed events of its own: a
* co-simulated model with internal delays stops ngspice with a time
* reversal when a transient step is retried across one of them.
.param pass=1
.if (pass == 2)
.model to_logic  adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model readout   d_cosim    (simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/cosim/readout_cosim"])
abridge_in [clk rst_n f7 f6 f5 f4 f3 f2 f1 f0 ca4 ca3 ca2 ca1 cb4 cb3 cb2 cb1]
+          [dclk drst df7 df6 df5 df4 df3 df2 df1 df0 da4 da3 da2 da1 db4 db3 db2 db1] to_logic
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
* tolerance that ngspice would lower for the readout's bridges.
option reltol=1e-3
set xtrtol=7

* pass 1: clock lag, ring period and edges around the base sample
* lag runs from the start of a source edge to its crossing at the phase-0
* amplifier's clock pin. The ring runs slower while the clock is high,
* because the bank's input pairs then conduct, so each clock pulse delays
* it by a step that is taken from the crossings before and after e0. The
* crossing after it must come a full nanosecond after the pulse ends, or
* part of the step is missed.
save v(clk) v(half) v(xs.xbank.clk0) v(xs.p0) v(xs.n0)
tran 20p 11.2n 0 uic
meas tran tclkin when v(clk)=v(half) rise=1
meas tran tclkpin when v(xs.xbank.clk0)=v(half) rise=1
let lag = tclkpin - tclkin + 50p
meas tran tbefore when v(xs.p0)=v(xs.n0) td=1n rise=1
meas tran trise when v(xs.p0)=v(xs.n0) td=5.2n rise=1
meas tran tfall when v(xs.p0)=v(xs.n0) td=5.2n fall=1
meas tran tlast when v(xs.p0)=v(xs.n0) td=5.2n rise=4
let period = (tlast - trise)/3
let delay = trise - tbefore - floor((trise - tbefore)/period + 0.5)*period
let period_ps = period*1e12
let delay_ps = delay*1e12
echo "first_pass_period_ps = $&period_ps"
echo "first_pass_pulse_delay_ps = $&delay_ps"

* pass 2 instants
* Each instant takes the earliest crossing, rising or falling, whose pin
* lies at least 2.01 ns after the one before, until a kind has eight. The
* eight pins of a kind lie 11 ps apart from 100 to 23 ps before their
* crossings, around the point near 62 ps before it where the phase-0
* amplifier flips at the slow corners. The nearest come first, because the
* placement error grows with each pulse.
let rises = 0
let falls = 0
let prev = tclkpin
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let pair = floor(rises/2)
  let offrise = -62p + (2*(rises - 2*pair) - 1)*(5.5p + 11p*pair)
  let pair = floor(falls/2)
  let offfall = -62p + (2*(falls - 2*pair) - 1)*(5.5p + 11p*pair)
  let pinfall = tfall + ($k - 1)*delay + ceil((prev + 2.01n - offfall - tfall - ($k - 1)*delay)/period)*period + offfall
  let pinrise = trise + ($k - 1)*delay + ceil((prev + 2.01n - offrise - trise - ($k - 1)*delay)/period)*period + offrise
  let userise = 1
  if falls lt 8
    if pinfall lt pinrise
      let userise = 0
    end
    if rises ge 8
      let userise = 0
    end
  end
  if userise eq 1
    let pin = pinrise
    let planned_ps = offrise*1e12
    let rises = rises + 1
  else
    let pin = pinfall
    let planned_ps = offfall*1e12
    let falls = falls + 1
  end
  let inst = pin - lag
  alterparam e$k = $&inst
  echo "planned_offset_ps_$k = $&planned_ps"
  let prev = pin
end
let last = prev - lag
let f1 = last + 2.01n
let f2 = last + 3.51n
let f3 = last + 5.01n
alterparam e17 = $&f1
alterparam e18 = $&f2
alterparam e19 = $&f3
let tend = f3 + lag + 100p

* pass 2, with the readout
alterparam pass = 2
reset
save v(clk) v(half) v(valid) v(f0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk0) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
tran 20p $&tend 0 uic
wrdata mc_wave v(clk) v(half) v(valid) v(f0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk0) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
.endc
.end
