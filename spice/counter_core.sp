* =============================================================================
* counter_core.sp   Coarse counter core, buffer and double counter
* =============================================================================
* The core is the drawn block, so its own blocks come with it and its wiring
* comes from the extracted layout.

.include cc_buffer.sp
.include gated_latch.sp
.include counter4.sp

.subckt counter_core phip phin qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss

xbuffer phip phin php phn vdd vss cc_buffer

xcounter php phn qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss counter4

.ends counter_core
