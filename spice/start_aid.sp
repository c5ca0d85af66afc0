* =============================================================================
* start_aid.sp   Stopped-ring detector and kicker on one phase pair
* =============================================================================
* A running ring holds one of pa and na near vtune at every instant but its
* crossings, while a stopped ring rests with both at its symmetric point.
* The detector stack conducts only while both sit above vtune, and its
* sources are returned to vtune rather than ground, so a running ring near
* the top of the input range (vtune up to 0.5 V) does not turn it on. A
* stopped ring discharges det, the inverter raises kick, and the kicker pulls
* pa to ground. With pa low the stack opens, det recharges through the long
* PMOS and the kick ends within a few ns, leaving the ring far from its
* symmetric point. A ring that falls back is kicked again.

.subckt start_aid pa na vdd vtune vss

* detector
xsa    det  pa   mid   vss sg13_lv_nmos w=0.3u  l=0.13u  $ 0.3u of gate on pa, taken off that phase's dummy
xsb    mid  na   vtune vss sg13_lv_nmos w=0.3u  l=0.13u  $ as xsa on na
xpull  det  vss  vdd   vdd sg13_lv_pmos w=0.15u l=2u     $ weak, so both stack devices on win at every corner
xcdet  vss  det  vss   vss sg13_lv_nmos w=1u    l=1.5u   $ about 20 fF, filters the stack's pulses at each crossing

* kick driver
xinvn  kick det  vss   vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xinvp  kick det  vdd   vdd sg13_lv_pmos w=0.15u l=0.13u  $ minimum

* kicker, with a matching drain on na so both phases see the same junction
xkick  pa   kick vss   vss sg13_lv_nmos w=0.3u  l=0.13u  $ beats the ring's sub-threshold pull-up at its symmetric point
xkdum  na   vss  vss   vss sg13_lv_nmos w=0.3u  l=0.13u  $ always off, balances xkick's drain

.ends start_aid
