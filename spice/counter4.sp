* =============================================================================
* counter4.sp   Double connected 4-bit counter of gated latches
* =============================================================================
* Counter A takes the inverse of B on the enable, counter B copies A on the
* complementary enable. Bit n of both halves is enabled by bit n-1 of B.

.subckt counter4 php phn qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss

* bit 1
xa1 qbb1 qb1  php  qa1 qab1 vdd vss gated_latch
xb1 qa1  qab1 phn  qb1 qbb1 vdd vss gated_latch

* bit 2
xa2 qbb2 qb2  qb1  qa2 qab2 vdd vss gated_latch
xb2 qa2  qab2 qbb1 qb2 qbb2 vdd vss gated_latch

* bit 3
xa3 qbb3 qb3  qb2  qa3 qab3 vdd vss gated_latch
xb3 qa3  qab3 qbb2 qb3 qbb3 vdd vss gated_latch

* bit 4
xa4 qbb4 qb4  qb3  qa4 qab4 vdd vss gated_latch
xb4 qa4  qab4 qbb3 qb4 qbb4 vdd vss gated_latch

.ends counter4
