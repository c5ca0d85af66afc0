* pair_tune.sp: both slices' rings through their own networks with loads, 17 steps over the full scale
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/ring_loads.sp

* supply and input
* Seventeen levels from 0 to 0.8 V, 0.2 ns edges. Each level holds 0.5 ns
* for the rail and ring to settle, then 2.2 periods of a ring at 85% of the
* slowest frequency seen at that input (slow_cold), so that every window
* holds two whole periods. The first level is measured only from 10 ns.
* The rings start there from their initial condition, and each start aid's
* detector starts discharged, so its kick holds phase 3 for about 5 ns at
* slow_hot and the period settles by about 7 ns.
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 0.00 13.5n 0.00 13.7n 0.05 17.9n 0.05 18.1n 0.10
+ 22.5n 0.10 22.7n 0.15 27.4n 0.15 27.6n 0.20 32.6n 0.20 32.8n 0.25
+ 38.1n 0.25 38.3n 0.30 43.9n 0.30 44.1n 0.35 50.2n 0.35 50.4n 0.40
+ 57.0n 0.40 57.2n 0.45 64.4n 0.45 64.6n 0.50 72.5n 0.50 72.7n 0.55
+ 81.4n 0.55 81.6n 0.60 91.4n 0.60 91.6n 0.65 102.6n 0.65 102.8n 0.70
+ 115.5n 0.70 115.7n 0.75 130.4n 0.75 130.6n 0.80 148.0n 0.80)

* positive slice: network, ring and the next stage's input devices
rpos_src src pos_vin 500
xpos_tune pos_vin pos_vtune 0 tune_net
xpos_ring pos_p0 pos_p1 pos_p2 pos_p3 pos_p4 pos_p5 pos_p6 pos_p7 pos_n0 pos_n1 pos_n2 pos_n3 pos_n4 pos_n5 pos_n6 pos_n7 vdd pos_vtune ring8
xpos_loads pos_p0 pos_p1 pos_p2 pos_p3 pos_p4 pos_p5 pos_p6 pos_p7 pos_n0 pos_n1 pos_n2 pos_n3 pos_n4 pos_n5 pos_n6 pos_n7 ring_loads

* negative slice, its own instances so that it draws its own mismatch
rneg_src src neg_vin 500
xneg_tune neg_vin neg_vtune 0 tune_net
xneg_ring neg_p0 neg_p1 neg_p2 neg_p3 neg_p4 neg_p5 neg_p6 neg_p7 neg_n0 neg_n1 neg_n2 neg_n3 neg_n4 neg_n5 neg_n6 neg_n7 vdd neg_vtune ring8
xneg_loads neg_p0 neg_p1 neg_p2 neg_p3 neg_p4 neg_p5 neg_p6 neg_p7 neg_n0 neg_n1 neg_n2 neg_n3 neg_n4 neg_n5 neg_n6 neg_n7 ring_loads

.ic v(pos_p0)=0 v(pos_n0)={vdd} v(neg_p0)=0 v(neg_n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(src) v(pos_vtune) v(neg_vtune) v(pos_p0) v(pos_p1) v(pos_p2) v(pos_p3) v(pos_p4) v(pos_p5) v(pos_p6) v(pos_p7) v(pos_n0) v(pos_n1) v(pos_n2) v(pos_n3) v(pos_n4) v(pos_n5) v(pos_n6) v(pos_n7) v(neg_p0) v(neg_p1) v(neg_p2) v(neg_p3) v(neg_p4) v(neg_p5) v(neg_p6) v(neg_p7) v(neg_n0) v(neg_n1) v(neg_n2) v(neg_n3) v(neg_n4) v(neg_n5) v(neg_n6) v(neg_n7)
tran 10p 148.0n 0 uic
wrdata pair_tune v(src) v(pos_vtune) v(neg_vtune) v(pos_p0) v(pos_p1) v(pos_p2) v(pos_p3) v(pos_p4) v(pos_p5) v(pos_p6) v(pos_p7) v(pos_n0) v(pos_n1) v(pos_n2) v(pos_n3) v(pos_n4) v(pos_n5) v(pos_n6) v(pos_n7) v(neg_p0) v(neg_p1) v(neg_p2) v(neg_p3) v(neg_p4) v(neg_p5) v(neg_p6) v(neg_p7) v(neg_n0) v(neg_n1) v(neg_n2) v(neg_n3) v(neg_n4) v(neg_n5) v(neg_n6) v(neg_n7)
.endc
