* =============================================================================
* gated_latch.sp   Gated NAND latch, transparent while en is high
* =============================================================================
* Both input gates take d, the reset gate through a local inverter, so setb
* and resetb are never low together. A source latch with both outputs high at
* power-up therefore can't hold this one in the same state.
*
* Each output also has a pull-down stack on en and the data, which starts the
* falling output one gate after en instead of three. The holding PMOS of the
* output gates stay well under these stacks, so that the stacks win at once.
*
* The holding PMOS of q is about eighteen times as strong as that of qb on
* purpose. Every NAND output rises with the supply at power-up, and a
* balanced latch settles near its metastable point, which lies below
* threshold at the slow corners and takes periods to resolve. The imbalance
* makes the latch come up with q high. The drawn wiring adds about as much
* load to q and qb as the devices do, which cut a threefold imbalance to a
* few millivolts, so the q device is wide and the qb device long. The wide
* output PMOS on setb and resetb dilute the imbalance further: with them at
* 3.6 um and the q holder at 0.6 um, a latch whose source had not resolved
* at the first enable ended that phase with both outputs high, and the
* counter counted in step one period later.
*
* The PMOS of the local inverter is wider than its NMOS on purpose. At power-up
* a latch output sits near 0.4 V at ss and -40 C, and a minimum PMOS then
* leaves dn halfway up when the first enable arrives. resetb stays high, the
* latch can't take a low d, and bit 1 passes mid levels on for two periods.

.subckt gated_latch d db en q qb vdd vss

* local complement of d
xin  dn     d      vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, off the critical path
xip  dn     d      vdd vdd sg13_lv_pmos w=0.4u  l=0.13u  $ charges dn and resetb's gate during the supply ramp

* input gates, setb = nand(d, en) and resetb = nand(dn, en)
xps1 setb   en     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ narrowest finger without dogbone contacts, restores setb after en falls
xps2 setb   d      vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ as xps1
xns1 setb   en     ns  vss sg13_lv_nmos w=1.2u  l=0.13u  $ pulls setb down against the wide gates of xpq1, sets bit 1's settling
xns2 ns     d      vss vss sg13_lv_nmos w=1.2u  l=0.13u  $ matches xns1
xpr1 resetb en     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ mirror of xps1
xpr2 resetb dn     vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ mirror of xps2
xnr1 resetb en     nr  vss sg13_lv_nmos w=1.2u  l=0.13u  $ mirror of xns1
xnr2 nr     dn     vss vss sg13_lv_nmos w=1.2u  l=0.13u  $ mirror of xns2

* output gates, q = nand(setb, qb) and qb = nand(resetb, q)
xpq1 q      setb   vdd vdd sg13_lv_pmos w=3.6u  l=0.13u  $ rising output, drives the sense amplifier, the route and the partner's inputs
xpq2 q      qb     vdd vdd sg13_lv_pmos w=0.9u  l=0.13u  $ power-up imbalance against the wiring and xpq1, still weak against xdq1
xnq1 q      qb     nq  vss sg13_lv_nmos w=0.35u l=0.13u  $ holds q low, the stack below does the switching
xnq2 nq     setb   vss vss sg13_lv_nmos w=0.35u l=0.13u  $ matches xnq1
xpb1 qb     resetb vdd vdd sg13_lv_pmos w=3.6u  l=0.13u  $ mirror of xpq1
xpb2 qb     q      vdd vdd sg13_lv_pmos w=0.15u l=0.39u  $ long and narrow for a defined power-up state
xnb1 qb     q      nb  vss sg13_lv_nmos w=0.35u l=0.13u  $ mirror of xnq1
xnb2 nb     resetb vss vss sg13_lv_nmos w=0.35u l=0.13u  $ mirror of xnq2

* pull-down stacks, q falls on en with db high and qb on en with d high
xdq1 q      en     dq  vss sg13_lv_nmos w=1.4u  l=0.13u  $ falling output against the route to the bank, sets bit 1's settling
xdq2 dq     db     vss vss sg13_lv_nmos w=1.4u  l=0.13u  $ matches xdq1
xdb1 qb     en     dqb vss sg13_lv_nmos w=1.4u  l=0.13u  $ mirror of xdq1
xdb2 dqb    d      vss vss sg13_lv_nmos w=1.4u  l=0.13u  $ mirror of xdq2

.ends gated_latch
