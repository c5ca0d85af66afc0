* mc bench: coarse-fine decisions at maximum frequency, instants placed after phase-0 edges
.include spice/ring8.sp
.include spice/sense_bank.sp
.include spice/slice.sp

* supply and full-scale input
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vsrc src 0 dc 0
rsrc src vin 500

* sampling clock, 100 ps edges through 50 ohm
* e0 resets the readout, e1 to e3 take ordinary samples, e4 to e19 are the
* sixteen scored instants and e20 to e22 flush the readout. All passes share
* e0 to e3. The first pass goes on clocking on a regular grid at the rate of
* the others and places the instants from its phase-0 edges; the second
* samples there and moves each instant to its own edge, and the third is
* scored.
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
* left out of the first two passes.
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

* pass 1: clock delay, period and phase-0 edges of this mismatch sample
save v(clk) v(half) v(xs.xbank.clk0) v(xs.p0) v(xs.n0)
tran 5p 40n 0 uic
meas tran tclkin when v(clk)=v(half) rise=1
meas tran tclkpin when v(xs.xbank.clk0)=v(half) rise=1
let tdelay = tclkpin - tclkin
echo "clock_delay_ps = $&tdelay"
meas tran trise when v(xs.p0)=v(xs.n0) td=12.5n rise=1
meas tran trend when v(xs.p0)=v(xs.n0) td=12.5n rise=17
meas tran tfall when v(xs.p0)=v(xs.n0) td=12.5n fall=1
let period = (trend-trise)/16
if tfall lt trise
  let tfall = tfall + period
end
echo "first_pass_period_ps = $&period"

* pass 2 instants, from the first pass
* Edge h is rising for even h (trise + h/2 periods) and falling for odd h.
* The source edge reaches half swing 50 ps after its start, and the pin
* tdelay later.
* A step of three half periods is used where it keeps the instants 2 ns
* apart, with the duty-cycle error of this sample and 50 ps of margin, and
* five otherwise. Both alternate rising and falling edges.
let step = 3
let skew = abs(tfall - trise - period/2)
if 1.5*period - skew lt 2.05n
  let step = 5
end
let h = 0
let th = trise
while th lt 11.9n + 2.1n + tdelay
  let h = h + 1
  let th = trise + floor(h/2)*period + (h % 2)*(tfall - trise)
end
let last = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let hh = h + step*$i
  let edge = trise + floor(hh/2)*period + (hh % 2)*(tfall - trise)
  let inst = edge + floor($i/2)*0.0125*period - tdelay - 50p
  let k = $i + 4
  alterparam e$&k = $&inst
  let last = inst
end
let f1 = last + 2.5n
let f2 = last + 5n
let f3 = last + 7.5n
alterparam e20 = $&f1
alterparam e21 = $&f2
alterparam e22 = $&f3
let tend = last + 9.5n

* pass 2: the same instants, to see the ring with the amplifiers kicking it
* at these phases; the kickback slows it by some tenths of a percent
reset
save v(clk) v(half) v(xs.xbank.clk0) v(xs.p0) v(xs.n0)
tran 5p $&tend 0 uic
meas tran tclkin when v(clk)=v(half) rise=1
meas tran tclkpin when v(xs.xbank.clk0)=v(half) rise=1
let tdelay = tclkpin - tclkin
meas tran trise when v(xs.p0)=v(xs.n0) td=12.5n rise=1
meas tran trend when v(xs.p0)=v(xs.n0) td=12.5n rise=17
let period = (trend-trise)/16
echo "second_pass_period_ps = $&period"

* pass 3 instants, from the second pass's own edges
* Each instant's edge is the first phase-0 crossing after a point a quarter
* period before where the second pass sampled, which finds it for any drift
* under a quarter period.
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let n = $i + 5
  meas tran tpin when v(xs.xbank.clk0)=v(half) rise=$&n
  let tfrom = tpin - period/4
  meas tran tedge when v(xs.p0)=v(xs.n0) td=$&tfrom cross=1
  let inst = tedge + floor($i/2)*0.0125*period - tdelay - 50p
  let k = $i + 4
  alterparam e$&k = $&inst
  let last = inst
end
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
save v(clk) v(half) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk0) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
tran 5p $&tend 0 uic
wrdata mc_wave v(clk) v(half) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(xs.xbank.clk0) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7)
.endc
.end
