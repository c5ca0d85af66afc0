* =============================================================================
* counter4.sp   Double connected 4-bit counter of gated latches
* =============================================================================
* Counter A takes the inverse of B on the enable, counter B copies A on the
* complementary enable. Bit n of both halves is enabled by bit n-1 of B.
*
* Bit 2 takes its enables from qb1 and qbb1 through small buffers. Two
* latch enables on bit 1's outputs slowed them by about 0.02 T at the slow
* corners. Each buffer falls fast and rises slowly, so the bit-2 enable that
* falls always leads the one that rises and A2 and B2 are never transparent
* together.

.subckt counter4 php phn qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss

* bit 1
xa1 qbb1 qb1  php  qa1 qab1 vdd vss gated_latch
xb1 qa1  qab1 phn  qb1 qbb1 vdd vss gated_latch

* bit 2
xa2 qbb2 qb2  ena2 qa2 qab2 vdd vss gated_latch
xb2 qa2  qab2 enb2 qb2 qbb2 vdd vss gated_latch

* bit-2 enable buffers
xeain  ea2  qb1  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum load on qb1, slow rise of ena2
xeaip  ea2  qb1  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u  $ fast fall of ena2
xeaon  ena2 ea2  vss vss sg13_lv_nmos w=0.6u  l=0.13u  $ falling enable, drives one latch
xeaop  ena2 ea2  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u  $ rising enable, weaker than xeaon
xebin  eb2  qbb1 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ as xeain
xebip  eb2  qbb1 vdd vdd sg13_lv_pmos w=0.6u  l=0.13u  $ as xeaip
xebon  enb2 eb2  vss vss sg13_lv_nmos w=0.6u  l=0.13u  $ as xeaon
xebop  enb2 eb2  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u  $ as xeaop

* bit 3
xa3 qbb3 qb3  qb2  qa3 qab3 vdd vss gated_latch
xb3 qa3  qab3 qbb2 qb3 qbb3 vdd vss gated_latch

* bit 4
xa4 qbb4 qb4  qb3  qa4 qab4 vdd vss gated_latch
xb4 qa4  qab4 qbb3 qb4 qbb4 vdd vss gated_latch

.ends counter4
