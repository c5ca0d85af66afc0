* =============================================================================
* sense_bank.sp   Sixteen sense amplifiers and their clock driver
* =============================================================================
* Channels 0 to 7 take the ring phases and 8 to 15 the counter bits. The
* clock driver sits beside channel 0, so channel 15 sees the latest edge.

.subckt sense_bank
+ ip0 ip1 ip2 ip3 ip4 ip5 ip6 ip7 ip8 ip9 ip10 ip11 ip12 ip13 ip14 ip15
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ clkin
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* clock driver
xclock clkin clk0 vdd vss clock_driver

* clock wire estimate, 4 um of metal 1 a channel pitch
xrclk1 clk0 clk1 Rparasitic r=5
xrclk2 clk1 clk2 Rparasitic r=5
xrclk3 clk2 clk3 Rparasitic r=5
xrclk4 clk3 clk4 Rparasitic r=5
xrclk5 clk4 clk5 Rparasitic r=5
xrclk6 clk5 clk6 Rparasitic r=5
xrclk7 clk6 clk7 Rparasitic r=5
* The floorplan steps the bank up by the ring's height between channels 7
* and 8, so the clock line climbs 16 um there.
xrclk8 clk7 clk8 Rparasitic r=25
xrclk9 clk8 clk9 Rparasitic r=5
xrclk10 clk9 clk10 Rparasitic r=5
xrclk11 clk10 clk11 Rparasitic r=5
xrclk12 clk11 clk12 Rparasitic r=5
xrclk13 clk12 clk13 Rparasitic r=5
xrclk14 clk13 clk14 Rparasitic r=5
xrclk15 clk14 clk15 Rparasitic r=5

xcclk0  clk0  vss cparasitic c=0.5f
xcclk1  clk1  vss cparasitic c=0.5f
xcclk2  clk2  vss cparasitic c=0.5f
xcclk3  clk3  vss cparasitic c=0.5f
xcclk4  clk4  vss cparasitic c=0.5f
xcclk5  clk5  vss cparasitic c=0.5f
xcclk6  clk6  vss cparasitic c=0.5f
xcclk7  clk7  vss cparasitic c=0.5f
xcclk8  clk8  vss cparasitic c=3.7f   $ with the 16 um climb
xcclk9  clk9  vss cparasitic c=0.5f
xcclk10 clk10 vss cparasitic c=0.5f
xcclk11 clk11 vss cparasitic c=0.5f
xcclk12 clk12 vss cparasitic c=0.5f
xcclk13 clk13 vss cparasitic c=0.5f
xcclk14 clk14 vss cparasitic c=0.5f
xcclk15 clk15 vss cparasitic c=0.5f

* amplifiers
xamp0  ip0  in0  clk0  q0  qb0  vdd vss sense_amp
xamp1  ip1  in1  clk1  q1  qb1  vdd vss sense_amp
xamp2  ip2  in2  clk2  q2  qb2  vdd vss sense_amp
xamp3  ip3  in3  clk3  q3  qb3  vdd vss sense_amp
xamp4  ip4  in4  clk4  q4  qb4  vdd vss sense_amp
xamp5  ip5  in5  clk5  q5  qb5  vdd vss sense_amp
xamp6  ip6  in6  clk6  q6  qb6  vdd vss sense_amp
xamp7  ip7  in7  clk7  q7  qb7  vdd vss sense_amp
xamp8  ip8  in8  clk8  q8  qb8  vdd vss sense_amp
xamp9  ip9  in9  clk9  q9  qb9  vdd vss sense_amp
xamp10 ip10 in10 clk10 q10 qb10 vdd vss sense_amp
xamp11 ip11 in11 clk11 q11 qb11 vdd vss sense_amp
xamp12 ip12 in12 clk12 q12 qb12 vdd vss sense_amp
xamp13 ip13 in13 clk13 q13 qb13 vdd vss sense_amp
xamp14 ip14 in14 clk14 q14 qb14 vdd vss sense_amp
xamp15 ip15 in15 clk15 q15 qb15 vdd vss sense_amp

* complement load estimate, 20 um of wire and a register input
* Each qb carries the load that the readout puts on its q, so both latch
* halves switch at the same speed.
xcqb0  qb0  vss cparasitic c=5f
xcqb1  qb1  vss cparasitic c=5f
xcqb2  qb2  vss cparasitic c=5f
xcqb3  qb3  vss cparasitic c=5f
xcqb4  qb4  vss cparasitic c=5f
xcqb5  qb5  vss cparasitic c=5f
xcqb6  qb6  vss cparasitic c=5f
xcqb7  qb7  vss cparasitic c=5f
xcqb8  qb8  vss cparasitic c=5f
xcqb9  qb9  vss cparasitic c=5f
xcqb10 qb10 vss cparasitic c=5f
xcqb11 qb11 vss cparasitic c=5f
xcqb12 qb12 vss cparasitic c=5f
xcqb13 qb13 vss cparasitic c=5f
xcqb14 qb14 vss cparasitic c=5f
xcqb15 qb15 vss cparasitic c=5f

.ends sense_bank
