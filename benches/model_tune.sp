* model_tune.sp: ring through tune_net with its loads, 17 steps over the full scale
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/ring_loads.sp

* supply and input
* The steps and windows of the pair bench's tune deck: seventeen levels
* from 0 to 0.8 V, each held 0.5 ns to settle and then 2.2 periods of a
* ring at 85% of the slowest frequency seen at that input, the first
* measured only from 10 ns, once the start aid's kick has ended.
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0.00 13.5n 0.00 13.7n 0.05 17.9n 0.05 18.1n 0.10
+ 22.5n 0.10 22.7n 0.15 27.4n 0.15 27.6n 0.20 32.6n 0.20 32.8n 0.25
+ 38.1n 0.25 38.3n 0.30 43.9n 0.30 44.1n 0.35 50.2n 0.35 50.4n 0.40
+ 57.0n 0.40 57.2n 0.45 64.4n 0.45 64.6n 0.50 72.5n 0.50 72.7n 0.55
+ 81.4n 0.55 81.6n 0.60 91.4n 0.60 91.6n 0.65 102.6n 0.65 102.8n 0.70
+ 115.5n 0.70 115.7n 0.75 130.4n 0.75 130.6n 0.80 148.0n 0.80)
rsrc src vin 500

* network, ring and the next stage's input devices
xtune vin vtune 0 tune_net
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8
xloads p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 ring_loads

.ic v(p0)=0 v(n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(src) v(vtune) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
tran 10p 148.0n 0 uic
wrdata model_tune v(src) v(vtune) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
