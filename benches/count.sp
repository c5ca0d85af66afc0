* count bench: counter core counting in step from power-up at its highest rate
.include spice/bank_route.sp

* supply ramps from zero, so the core starts from its own power-up state
vdd vdd 0 pwl(0 0 2n {vdd})

* differential phase from two pulse sources, each through two inverters
* sized like the ring's main and feed-forward pairs together
vpa pa 0 pulse(0 {vdd} 3n 50p 50p {0.5 / fdrive - 50p} {1 / fdrive})
vna na 0 pulse({vdd} 0 3n 50p 50p {0.5 / fdrive - 50p} {1 / fdrive})
xpa1 pb pa vdd vdd sg13_lv_pmos w=0.6u l=0.18u
xna1 pb pa 0   0   sg13_lv_nmos w=0.3u l=0.18u
xpa2 phip pb vdd vdd sg13_lv_pmos w=1.8u l=0.18u
xna2 phip pb 0   0   sg13_lv_nmos w=0.9u l=0.18u
xpn1 nb na vdd vdd sg13_lv_pmos w=0.6u l=0.18u
xnn1 nb na 0   0   sg13_lv_nmos w=0.3u l=0.18u
xpn2 phin nb vdd vdd sg13_lv_pmos w=1.8u l=0.18u
xnn2 phin nb 0   0   sg13_lv_nmos w=0.9u l=0.18u

* phase-0 sense amplifier input on each phase
xlp 0 phip 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln 0 phin 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6

* core under test
xcore phip phin qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd 0 counter_core

* route to the sense bank and a sense amplifier input on every output
xroute qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 0 bank_route
xla1  0 qa1  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xla2  0 qa2  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xla3  0 qa3  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xla4  0 qa4  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlab1 0 qab1 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlab2 0 qab2 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlab3 0 qab3 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlab4 0 qab4 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlb1  0 qb1  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlb2  0 qb2  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlb3  0 qb3  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlb4  0 qb4  0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlbb1 0 qbb1 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlbb2 0 qbb2 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlbb3 0 qbb3 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlbb4 0 qbb4 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6

* 36 periods after the start: 4 to fall into step, 32 counted
.csparam tstop = {3n + 36 / fdrive}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(phip) v(phin) v(qa1) v(qa2) v(qa3) v(qa4) v(qab1) v(qab2) v(qab3) v(qab4) v(qb1) v(qb2) v(qb3) v(qb4) v(qbb1) v(qbb2) v(qbb3) v(qbb4)
tran 2p $&tstop 0 uic
wrdata count_wave v(phip) v(phin) v(qa1) v(qa2) v(qa3) v(qa4) v(qab1) v(qab2) v(qab3) v(qab4) v(qb1) v(qb2) v(qb3) v(qb4) v(qbb1) v(qbb2) v(qbb3) v(qbb4)
.endc
.end
