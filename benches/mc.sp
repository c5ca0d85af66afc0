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
* e0 resets the readout, e1 to e3 take ordinary samples, e4 to e19 are the
* sixteen scored instants and e20 to e22 flush the readout. The first pass
* clocks on a regular grid and finds the ring's period and edges. The second
* places a coarse sweep of eight instants across the phase-0 crossings and
* finds where the phase-0 amplifier flips; the third repeats that sweep on
* the second pass's own edges, adds eight instants that split the step
* holding the flip, and is scored.
.param e0=2n e1=5.3n e2=8.6n e3=11.9n e4=15.2n
.param e5=18.5n e6=21.8n e7=25.1n e8=28.4n e9=31.7n
.param e10=35n e11=38.3n e12=41.6n e13=44.9n e14=48.2n
.param e15=51.5n e16=54.8n e17=58.1n e18=61.4n e19=64.7n
.param e20=68n e21=71.3n e22=74.6n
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
+ {e19} 0 {e19+100p} {vdd} {e19+1.1n} {vdd} {e19+1.2n} 0 
+ {e20} 0 {e20+100p} {vdd} {e20+1.1n} {vdd} {e20+1.2n} 0 
+ {e21} 0 {e21+100p} {vdd} {e21+1.1n} {vdd} {e21+1.2n} 0 
+ {e22} 0 {e22+100p} {vdd} {e22+1.1n} {vdd} {e22+1.2n} 0)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 3.5n 0 3.6n {vdd})
rrst rst_src rst_n 2k
crst rst_n 0 5f

* slice and readout
xs vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice
* The co-simulated readout cannot be restarted after a transient, so it is
* left out of the first two passes. It has no timed events of its own: a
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

* ring kicked, counter in a consistent state (count 0, phase 0 low)
.ic v(xs.p0)=0 v(xs.n0)={vdd} v(xs.xcore.php)=0 v(xs.xcore.phn)={vdd}
.ic v(xs.qa1)=0 v(xs.qab1)={vdd} v(xs.qb1)=0 v(xs.qbb1)={vdd}
.ic v(xs.qa2)=0 v(xs.qab2)={vdd} v(xs.qb2)=0 v(xs.qbb2)={vdd}
.ic v(xs.qa3)=0 v(xs.qab3)={vdd} v(xs.qb3)=0 v(xs.qbb3)={vdd}
.ic v(xs.qa4)=0 v(xs.qab4)={vdd} v(xs.qb4)=0 v(xs.qbb4)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* The figures are counts against this run's own waveform, so the passes use
* the default relative tolerance and keep the default truncation tolerance
* that ngspice would lower for the readout's bridges.
option reltol=1e-3
set xtrtol=7

* pass 1: clock delay, period and phase-0 edges
* lag runs from the start of a source edge to its crossing at the phase-0
* amplifier's clock pin.
save v(clk) v(half) v(xs.xbank.clk0) v(xs.p0) v(xs.n0)
tran 20p 27n 0 uic
meas tran tclkin when v(clk)=v(half) rise=1
meas tran tclkpin when v(xs.xbank.clk0)=v(half) rise=1
let lag = tclkpin - tclkin + 50p
meas tran trise when v(xs.p0)=v(xs.n0) td=12.5n rise=1
meas tran trend when v(xs.p0)=v(xs.n0) td=12.5n rise=9
meas tran tfall when v(xs.p0)=v(xs.n0) td=12.5n fall=1
let period = (trend - trise)/8
let period_ps = period*1e12
echo "first_pass_period_ps = $&period_ps"

* pass 2 instants: the coarse sweep
* Instant k falls on a rising crossing for even k, with its pin 0.175 T
* before the crossing, then 0.075 T before, 0.025 T after and 0.125 T after,
* each pin at least 2.05 ns after the one before. The amplifier flips near
* 0.04 T before the crossing at both slow corners, and the ring of this pass
* runs some tenths of a percent slower than the first pass's, which moves
* the later pins earlier. The later parameters move out of the way.
let prev = 11.9n + lag
foreach k 0 1 2 3 4 5 6 7
  let offset = (-0.175 + 0.1*floor($k/2))*period
  let base = trise
  if $k % 2 eq 1
    let base = tfall
  end
  let turns = ceil((prev + 2.05n - offset - base)/period)
  let pin = base + turns*period + offset
  let inst = pin - lag
  let e = $k + 4
  alterparam e$&e = $&inst
  let prev = pin
end
foreach e 12 13 14 15 16 17 18 19 20 21 22
  let late = 200n + $e*5n
  alterparam e$e = $&late
end
let tend = prev + 2n

* pass 2
reset
save v(clk) v(half) v(xs.xbank.clk0) v(xs.p0) v(xs.n0) v(f0)
tran 20p $&tend 0 uic
meas tran tclkin when v(clk)=v(half) rise=1
meas tran tclkpin when v(xs.xbank.clk0)=v(half) rise=1
let lag = tclkpin - tclkin + 50p
meas tran trise when v(xs.p0)=v(xs.n0) td=12.5n rise=1
meas tran trend when v(xs.p0)=v(xs.n0) td=12.5n rise=13
let period = (trend - trise)/12
let period_ps = period*1e12
echo "second_pass_period_ps = $&period_ps"

* where the phase-0 amplifier flips, as its pin's offset from the crossing
* The decision is read 1.9 ns after the pin. On a rising crossing the old
* phase 0 reads low, on a falling one high. The flip lies between the
* latest offset that read the old level and the earliest that read the
* new; with no reading of one kind the step beyond the sweep is taken, and
* the third pass's own check then finds no hand-over and gives no figure.
let oldrise = -1
let newrise = 1
let oldfall = -1
let newfall = 1
foreach k 0 1 2 3 4 5 6 7
  let planned = (-0.175 + 0.1*floor($k/2))*period
  let n = $k + 5
  meas tran tpin when v(xs.xbank.clk0)=v(half) rise=$&n
  let tfrom = tpin - planned - period/4
  if $k % 2 eq 0
    meas tran tedge when v(xs.p0)=v(xs.n0) td=$&tfrom rise=1
  else
    meas tran tedge when v(xs.p0)=v(xs.n0) td=$&tfrom fall=1
  end
  let tread = tpin + 1.9n
  meas tran dread find v(f0) at=$&tread
  let edge$k = tedge
  let actual = tpin - tedge
  if $k % 2 eq 0
    if dread lt v(half)[0]
      if actual gt oldrise
        let oldrise = actual
      end
    else
      if actual lt newrise
        let newrise = actual
      end
    end
  else
    if dread gt v(half)[0]
      if actual gt oldfall
        let oldfall = actual
      end
    else
      if actual lt newfall
        let newfall = actual
      end
    end
  end
end
if oldrise lt -0.5
  let oldrise = newrise - 0.1*period
end
if newrise gt 0.5
  let newrise = oldrise + 0.1*period
end
if oldfall lt -0.5
  let oldfall = newfall - 0.1*period
end
if newfall gt 0.5
  let newfall = oldfall + 0.1*period
end
let flip_ps = (oldrise + newrise)/2*1e12
echo "second_pass_flip_rise_ps = $&flip_ps"
let flip_ps = (oldfall + newfall)/2*1e12
echo "second_pass_flip_fall_ps = $&flip_ps"

* pass 3 instants
* The coarse sweep again, on the second pass's own crossings, then four
* instants on each kind of crossing at the middles of the quarters of the
* step that holds the flip, counted on from the second pass's last crossing
* of that kind with its period.
let prev = 11.9n + lag
foreach k 0 1 2 3 4 5 6 7
  let offset = (-0.175 + 0.1*floor($k/2))*period
  let pin = edge$k + offset
  let inst = pin - lag
  let e = $k + 4
  alterparam e$&e = $&inst
  let prev = pin
end
foreach k 8 9 10 11 12 13 14 15
  let share = (2*(floor($k/2) - 4) + 1)/8
  let offset = oldrise + (newrise - oldrise)*share
  let base = edge6
  if $k % 2 eq 1
    let offset = oldfall + (newfall - oldfall)*share
    let base = edge7
  end
  let turns = ceil((prev + 2.05n - offset - base)/period)
  let pin = base + turns*period + offset
  let inst = pin - lag
  let e = $k + 4
  alterparam e$&e = $&inst
  let prev = pin
end
let last = prev - lag
let f1 = last + 2.5n
let f2 = last + 5n
let f3 = last + 7.5n
alterparam e20 = $&f1
alterparam e21 = $&f2
alterparam e22 = $&f3
let tend = last + 9.5n

* pass 3, with the readout
alterparam pass = 2
reset
save v(clk) v(half) v(valid) v(f0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk0) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
tran 20p $&tend 0 uic
wrdata mc_wave v(clk) v(half) v(valid) v(f0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk0) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
.endc
.end
