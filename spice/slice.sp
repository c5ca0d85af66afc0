* =============================================================================
* slice.sp   One VCO-ADC slice, tuning network to latched decisions
* =============================================================================
* f0 to f7 are the latched ring phases, ca1 to ca4 and cb1 to cb4 the latched
* bits of counters A and B. All sixteen go to the readout's registers.

.subckt slice vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4
+ vdd vss

* tuning network and ring
xtune vin vtune vss tune_net
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8

* coarse counter
* The buffer is clocked by phase 7 (n7 leads p0), and the readout selects A
* or B by the same sampled phase, so the hold margin is the whole buffer and
* latch delay at every ring frequency.
xcore n7 p7 qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss counter_core
xtap p7 n7 vss tap_route

* counter outputs to channels 8 to 15
xroute qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vss bank_route

* sense bank: phases on channels 0 to 7, then the counter bits from bit 1
* of B on channel 8 to bit 4 of A on channel 15, so bit 1 has the shortest route
xbank p0 p1 p2 p3 p4 p5 p6 p7 qb1 qa1 qb2 qa2 qb3 qa3 qb4 qa4
+ n0 n1 n2 n3 n4 n5 n6 n7 qbb1 qab1 qbb2 qab2 qbb3 qab3 qbb4 qab4
+ clk
+ f0 f1 f2 f3 f4 f5 f6 f7 cb1 ca1 cb2 ca2 cb3 ca3 cb4 ca4
+ vdd vss sense_bank

* readout input load estimate, 20 um of wire and a register input
xcf0  f0  vss cparasitic c=5f
xcf1  f1  vss cparasitic c=5f
xcf2  f2  vss cparasitic c=5f
xcf3  f3  vss cparasitic c=5f
xcf4  f4  vss cparasitic c=5f
xcf5  f5  vss cparasitic c=5f
xcf6  f6  vss cparasitic c=5f
xcf7  f7  vss cparasitic c=5f
xcca1 ca1 vss cparasitic c=5f
xcca2 ca2 vss cparasitic c=5f
xcca3 ca3 vss cparasitic c=5f
xcca4 ca4 vss cparasitic c=5f
xccb1 cb1 vss cparasitic c=5f
xccb2 cb2 vss cparasitic c=5f
xccb3 cb3 vss cparasitic c=5f
xccb4 cb4 vss cparasitic c=5f

.ends slice
