* ringchar bench: ring current and frequency against a forced bottom rail
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/ring_loads.sp

* Characterisation only: vtune is forced here to draw the ring's I-V
* curve, which the tuning network's load lines then cross.
vdd vdd 0 {vdd}
.param vforce=0
vt vtune 0 {vforce}
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8

* next-stage loads
xloads p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 ring_loads

.ic v(p0)=0 v(n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
compose rails values 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
let tstop = 15n
foreach step 0 1 2 3 4 5 6 7 8 9 10
  let rail = rails[$step]
  alterparam vforce = $&rail
  reset
  save v(p0) v(n0) i(vdd)
  tran 5p $&tstop 0 uic
  wrdata ringchar_$step v(p0) v(n0) i(vdd)
  meas tran tfirst when v(p0)=v(n0) cross=5
  meas tran tlast when v(p0)=v(n0) cross=13
  let tstop = 4n + 12*(tlast-tfirst)/4*2.5
end
.endc
.end
