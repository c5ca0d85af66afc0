* =============================================================================
* bank_nine.sp   Slice cut to nine sense amplifiers
* =============================================================================
* Channels 7 to 15 keep their amplifiers: phase 7, which selects A or B, and
* the counter bits. Channels 0 to 6 keep only the input stages of theirs, so
* the ring phases and the clock edge at every pin see the whole bank.

.subckt bank_nine
+ ip7 ip8 ip9 ip10 ip11 ip12 ip13 ip14 ip15
+ in7 in8 in9 in10 in11 in12 in13 in14 in15
+ p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6
+ clkin
+ q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdd vss

* clock driver
xclock clkin clk0 vdd vss clock_driver

* clock wire estimate, as in the whole bank
xrclk1  clk0  clk1  Rparasitic r=5
xrclk2  clk1  clk2  Rparasitic r=5
xrclk3  clk2  clk3  Rparasitic r=5
xrclk4  clk3  clk4  Rparasitic r=5
xrclk5  clk4  clk5  Rparasitic r=5
xrclk6  clk5  clk6  Rparasitic r=5
xrclk7  clk6  clk7  Rparasitic r=5
* The floorplan steps the bank up by the ring's height between channels 7
* and 8, so the clock line climbs 16 um there.
xrclk8  clk7  clk8  Rparasitic r=25
xrclk9  clk8  clk9  Rparasitic r=5
xrclk10 clk9  clk10 Rparasitic r=5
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
xamp7  ip7  in7  clk7  q7  qb7  vdd vss sense_amp
xamp8  ip8  in8  clk8  q8  qb8  vdd vss sense_amp
xamp9  ip9  in9  clk9  q9  qb9  vdd vss sense_amp
xamp10 ip10 in10 clk10 q10 qb10 vdd vss sense_amp
xamp11 ip11 in11 clk11 q11 qb11 vdd vss sense_amp
xamp12 ip12 in12 clk12 q12 qb12 vdd vss sense_amp
xamp13 ip13 in13 clk13 q13 qb13 vdd vss sense_amp
xamp14 ip14 in14 clk14 q14 qb14 vdd vss sense_amp
xamp15 ip15 in15 clk15 q15 qb15 vdd vss sense_amp

* complement load estimate, as in the whole bank
xcqb7  qb7  vss cparasitic c=5f
xcqb8  qb8  vss cparasitic c=5f
xcqb9  qb9  vss cparasitic c=5f
xcqb10 qb10 vss cparasitic c=5f
xcqb11 qb11 vss cparasitic c=5f
xcqb12 qb12 vss cparasitic c=5f
xcqb13 qb13 vss cparasitic c=5f
xcqb14 qb14 vss cparasitic c=5f
xcqb15 qb15 vss cparasitic c=5f

* input stages of channels 0 to 6
* Each keeps its tail, input pair and drain precharge, so the phases see the
* pair's load change with the clock and its kickback, and the clock sees
* the tail and all four precharge gates. Bare input gates with source and
* drain grounded load the ring about 1% more than the whole bank.
xtail0  tail0   clk0 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp0   drainp0 p0   tail0 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn0   drainn0 n0   tail0 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp0 drainp0 clk0 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn0 drainn0 clk0 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel0  vdd       clk0 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

xtail1  tail1   clk1 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp1   drainp1 p1   tail1 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn1   drainn1 n1   tail1 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp1 drainp1 clk1 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn1 drainn1 clk1 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel1  vdd       clk1 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

xtail2  tail2   clk2 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp2   drainp2 p2   tail2 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn2   drainn2 n2   tail2 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp2 drainp2 clk2 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn2 drainn2 clk2 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel2  vdd       clk2 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

xtail3  tail3   clk3 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp3   drainp3 p3   tail3 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn3   drainn3 n3   tail3 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp3 drainp3 clk3 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn3 drainn3 clk3 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel3  vdd       clk3 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

xtail4  tail4   clk4 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp4   drainp4 p4   tail4 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn4   drainn4 n4   tail4 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp4 drainp4 clk4 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn4 drainn4 clk4 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel4  vdd       clk4 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

xtail5  tail5   clk5 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp5   drainp5 p5   tail5 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn5   drainn5 n5   tail5 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp5 drainp5 clk5 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn5 drainn5 clk5 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel5  vdd       clk5 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

xtail6  tail6   clk6 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp6   drainp6 p6   tail6 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn6   drainn6 n6   tail6 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp6 drainp6 clk6 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn6 drainn6 clk6 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel6  vdd       clk6 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

.ends bank_nine

* =============================================================================
* Ring, counter and the nine amplifiers
* =============================================================================
* The readout takes f7 and the counter bits from here; phases 0 to 6 are
* sampled ideally by the benches.

.subckt slice_nine vin clk f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd vss
xtune vin vtune vss tune_net
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8
xcore n7 p7 qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss counter_core
xtap p7 n7 vss tap_route
xroute qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vss bank_route
xbank p7 qb1 qa1 qb2 qa2 qb3 qa3 qb4 qa4
+ n7 qbb1 qab1 qbb2 qab2 qbb3 qab3 qbb4 qab4
+ p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6
+ clk
+ f7 cb1 ca1 cb2 ca2 cb3 ca3 cb4 ca4
+ vdd vss bank_nine
xcf7  f7  vss cparasitic c=5f
xcca1 ca1 vss cparasitic c=5f
xcca2 ca2 vss cparasitic c=5f
xcca3 ca3 vss cparasitic c=5f
xcca4 ca4 vss cparasitic c=5f
xccb1 cb1 vss cparasitic c=5f
xccb2 cb2 vss cparasitic c=5f
xccb3 cb3 vss cparasitic c=5f
xccb4 cb4 vss cparasitic c=5f
.ends slice_nine
