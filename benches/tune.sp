* tune bench: tuning curve of the ring through tune_net, seven DC inputs
.include spice/ring8.sp
.include spice/sense_bank.sp
.include spice/bank_route.sp
.include spice/slice.sp

* supply and input
vdd vdd 0 {vdd}
.param vin_dc=0
vsrc src 0 {vin_dc}
rsrc src vin 500

* whole slice, so that the ring carries its real loads, clock running
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_src clk 50
xs vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice

.ic v(xs.p0)=0 v(xs.n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
let tstop = 20n
compose inputs values -0.1 0 0.16 0.32 0.48 0.64 0.8
foreach step 0 1 2 3 4 5 6
  let vnow = inputs[$step]
  alterparam vin_dc=$&vnow
  reset
  save v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.vtune) i(vdd)
  tran 10p $&tstop 0 uic
  wrdata tune_$step v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.vtune) i(vdd)
  echo "step $step vin $&vnow tstop $&tstop"

  * next window: 14 periods of this step, stretched for the slower step
  meas tran tfirst when v(xs.p0)=v(xs.n0) cross=5
  meas tran tfifth when v(xs.p0)=v(xs.n0) cross=13
  let tstop = 4n + 14*(tfifth-tfirst)/4*1.8
end
.endc
.end
