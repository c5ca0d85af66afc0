* pair_slice.sp: one slice near full-scale input for the counter and amplifier delays
.include spice/ring8.sp
.include spice/sense_bank.sp
.include spice/bank_route.sp
.include spice/slice.sp

* supply, clock and input
* Near 0 V the ring runs fastest, so bit 4 of A and of B toggles inside
* 22 ns at every corner, and the bank decides at three clock edges. The
* input ramps by 0.08 V so that the ring's advance between two edges
* changes by about three codes. At a fixed input, an advance near a whole
* number of periods would leave every phase output as it was. The readout
* is left out, since no code is read; each output carries its register's
* load estimate inside the slice.
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_src clk 50
vsrc src 0 pwl(0 0 22n 0.08)
rsrc src vin 500

* slice
xs vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice

.ic v(xs.p0)=0 v(xs.n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-3
save v(xs.xbank.clk0) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.qa1) v(xs.qa2) v(xs.qa3) v(xs.qa4) v(xs.qb1) v(xs.qb2) v(xs.qb3) v(xs.qb4)
tran 20p 22n 0 uic
wrdata pair_slice v(xs.xbank.clk0) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.qa1) v(xs.qa2) v(xs.qa3) v(xs.qa4) v(xs.qb1) v(xs.qb2) v(xs.qb3) v(xs.qb4)
.endc
