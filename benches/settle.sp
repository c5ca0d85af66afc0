* settle bench: counter power-up and bit-1 settling at the ring's maximum frequency
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/bank_nine.sp

* supply ramp from a discharged circuit
* A 1 ns ramp is the hard case for the latches, which rise with the supply
* and must leave their balance point on their own.
.param tramp=1n
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* full-scale input for the highest frequency, or below it (vin_dc)
.param vin_dc=0
vsrc src 0 dc {vin_dc}
rsrc src vin 500

* sampling clock, 100 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_src clk 50

* tuning network, ring and counter
xtune vin vtune 0 tune_net
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8
xcore n7 p7 qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd 0 counter_core
xtap p7 n7 0 tap_route
xroute qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 0 bank_route

* sense amplifiers on phase 7 and the counter bits
xbank p7 qb1 qa1 qb2 qa2 qb3 qa3 qb4 qa4
+ n7 qbb1 qab1 qbb2 qab2 qbb3 qab3 qbb4 qab4
+ p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6
+ clk
+ f7 cb1 ca1 cb2 ca2 cb3 ca3 cb4 ca4
+ vdd 0 bank_nine

* readout input load estimate
xcf7  f7  0 cparasitic c=5f
xcca1 ca1 0 cparasitic c=5f
xcca2 ca2 0 cparasitic c=5f
xcca3 ca3 0 cparasitic c=5f
xcca4 ca4 0 cparasitic c=5f
xccb1 cb1 0 cparasitic c=5f
xccb2 cb2 0 cparasitic c=5f
xccb3 cb3 0 cparasitic c=5f
xccb4 cb4 0 cparasitic c=5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(qa1) v(qab1) v(qb1) v(qbb1) v(qa2) v(qab2) v(qb2) v(qbb2) v(qa3) v(qab3) v(qb3) v(qbb3) v(qa4) v(qab4) v(qb4) v(qbb4)
tran 10p 30n 0 uic
wrdata settle_wave v(vdd) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(qa1) v(qab1) v(qb1) v(qbb1) v(qa2) v(qab2) v(qb2) v(qbb2) v(qa3) v(qab3) v(qb3) v(qbb3) v(qa4) v(qab4) v(qb4) v(qbb4)
.endc
.end
