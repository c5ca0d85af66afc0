* =============================================================================
* bank_nine.sp   Sense bank cut to phase 0 and the counter bits
* =============================================================================
* Channels 0 and 8 to 15 keep their amplifiers. Channels 1 to 7 keep only
* the input stages of theirs, so the ring phases and the clock edge at every
* pin see the whole bank.

.subckt bank_nine
+ ip0 ip8 ip9 ip10 ip11 ip12 ip13 ip14 ip15
+ in0 in8 in9 in10 in11 in12 in13 in14 in15
+ p1 p2 p3 p4 p5 p6 p7 n1 n2 n3 n4 n5 n6 n7
+ clkin
+ q0 q8 q9 q10 q11 q12 q13 q14 q15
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
xamp0  ip0  in0  clk0  q0  qb0  vdd vss sense_amp
xamp8  ip8  in8  clk8  q8  qb8  vdd vss sense_amp
xamp9  ip9  in9  clk9  q9  qb9  vdd vss sense_amp
xamp10 ip10 in10 clk10 q10 qb10 vdd vss sense_amp
xamp11 ip11 in11 clk11 q11 qb11 vdd vss sense_amp
xamp12 ip12 in12 clk12 q12 qb12 vdd vss sense_amp
xamp13 ip13 in13 clk13 q13 qb13 vdd vss sense_amp
xamp14 ip14 in14 clk14 q14 qb14 vdd vss sense_amp
xamp15 ip15 in15 clk15 q15 qb15 vdd vss sense_amp

* complement load estimate, as in the whole bank
xcqb0  qb0  vss cparasitic c=5f
xcqb8  qb8  vss cparasitic c=5f
xcqb9  qb9  vss cparasitic c=5f
xcqb10 qb10 vss cparasitic c=5f
xcqb11 qb11 vss cparasitic c=5f
xcqb12 qb12 vss cparasitic c=5f
xcqb13 qb13 vss cparasitic c=5f
xcqb14 qb14 vss cparasitic c=5f
xcqb15 qb15 vss cparasitic c=5f

* input stages of channels 1 to 7
* Each keeps its tail, input pair and drain precharge, so the phases see the
* pair's load change with the clock and its kickback, and the clock sees
* the tail and all four precharge gates. Bare input gates with source and
* drain grounded load the ring about 1% more than the whole bank.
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

xtail7  tail7   clk7 vss  vss sg13_lv_nmos w=1.2u  l=0.13u ng=8
xinp7   drainp7 p7   tail7 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xinn7   drainn7 n7   tail7 vss sg13_lv_nmos w=0.9u l=0.13u ng=6
xpredp7 drainp7 clk7 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xpredn7 drainn7 clk7 vdd  vdd sg13_lv_pmos w=0.15u l=0.13u
xprel7  vdd       clk7 vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=2

.ends bank_nine
