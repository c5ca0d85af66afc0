* tune bench: tuning curve of the ring through tune_net, seven DC inputs
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/ring_loads.sp

* supply and input
vdd vdd 0 {vdd}
.param vin_dc=0
vsrc src 0 {vin_dc}
rsrc src vin 500

* network, ring and the next stage's input devices
xtune vin vtune 0 tune_net
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8
xloads p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 ring_loads

.ic v(p0)=0 v(n0)={vdd}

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
  save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(vtune) i(vdd)
  tran 10p $&tstop 0 uic
  wrdata tune_$step v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(vtune) i(vdd)
  echo "step $step vin $&vnow tstop $&tstop"

  * next window: 14 periods of this step, stretched for the slower step
  meas tran tfirst when v(p0)=v(n0) cross=5
  meas tran tfifth when v(p0)=v(n0) cross=13
  let tstop = 4n + 14*(tfifth-tfirst)/4*1.8
end
.endc
.end
