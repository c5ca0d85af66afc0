* =============================================================================
* cc_buffer.sp   Coarse counter buffer, NMOS inputs with cross-coupled PMOS
* =============================================================================
* The output that falls leads the one that rises, so both outputs are low for
* a moment at every edge and the two bit-1 latches are never transparent
* together.
*
* Each input also drives a small source follower onto the output that must
* rise. It lifts that output toward the input level while the other output is
* still falling, which starts the cross-coupled PMOS early. Each input loads
* its ring phase about as much as a plain 1.15u NMOS gate.

.subckt cc_buffer inp inn outp outn vdd vss

* input pair
xn1 outn inp vss  vss sg13_lv_nmos w=1.1u  l=0.13u  $ with xf1, 1.25u of gate on phase 7, sets bit 1's settling
xn2 outp inn vss  vss sg13_lv_nmos w=1.1u  l=0.13u  $ as xn1

* source followers
xf1 vdd  inp outp vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, a wider follower takes gate from xn1
xf2 vdd  inn outn vss sg13_lv_nmos w=0.15u l=0.13u  $ as xf1

* cross-coupled load
xp1 outn outp vdd vdd sg13_lv_pmos w=1.3u  l=0.13u  $ weak enough for the input pair to win, drives bit 1 and its drawn enable track
xp2 outp outn vdd vdd sg13_lv_pmos w=1.3u  l=0.13u  $ as xp1

.ends cc_buffer
