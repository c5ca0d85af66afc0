* =============================================================================
* counter_core.sp   Coarse counter core, buffer and double counter
* =============================================================================

.subckt counter_core phip phin qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss

xbuffer phip phin php phn vdd vss cc_buffer

xcounter php phn qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vdd vss counter4

* buffer to bit 1, estimated wire load
xcwp php vss cparasitic c=1f
xcwn phn vss cparasitic c=1f

.ends counter_core
