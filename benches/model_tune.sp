* model_tune.sp: ring through tune_net with its loads, 17 steps over the full scale
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/ring_loads.sp

* supply and input
* Seventeen levels from 0 to 0.8 V, 0.2 ns edges. Each level holds 3 ns for
* the network and ring to settle and 12 ns + 16 ns/V to be measured, so a
* slow step still spans several periods. The first level holds 12 ns more,
* because the ring starts there from its initial condition.
vdd vdd 0 {vdd}
vsrc src 0 pwl( 0 0.00 32.0n 0.00 32.2n 0.05 48.0n 0.05 48.2n 0.10
+ 64.8n 0.10 65.0n 0.15 82.4n 0.15 82.6n 0.20 100.8n 0.20 101.0n 0.25
+ 120.0n 0.25 120.2n 0.30 140.0n 0.30 140.2n 0.35 160.8n 0.35 161.0n 0.40
+ 182.4n 0.40 182.6n 0.45 204.8n 0.45 205.0n 0.50 228.0n 0.50 228.2n 0.55
+ 252.0n 0.55 252.2n 0.60 276.8n 0.60 277.0n 0.65 302.4n 0.65 302.6n 0.70
+ 328.8n 0.70 329.0n 0.75 356.0n 0.75 356.2n 0.80 384.0n 0.80)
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
tran 10p 384n 0 uic
wrdata model_tune v(src) v(vtune) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
