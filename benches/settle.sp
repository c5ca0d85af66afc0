* settle bench: bit-1 latch settling at the ring's maximum frequency
.include spice/ring8.sp
.include spice/sense_bank.sp
.include spice/bank_route.sp
.include spice/slice.sp

* supply and clock
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_src clk 50

* full-scale input for the highest frequency
vsrc src 0 dc 0
rsrc src vin 500

* slice, its sense bank loading the counter and the ring
xs vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice

.ic v(xs.p0)=0 v(xs.n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1)
tran 2p 45n 0 uic
wrdata settle_wave v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.qa1) v(xs.qab1) v(xs.qb1) v(xs.qbb1)
.endc
.end
