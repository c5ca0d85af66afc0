* =============================================================================
* bank_route.sp   Estimated wire from the counter outputs to the sense bank
* =============================================================================
* The counter core sits beside channel 0 of the bank, next to phase 0, and
* each channel takes 4 um along the bank. Bit n of A runs to channel 7+n and
* bit n of B to channel 11+n, so qb1 and qbb1 carry 48 um. Metal 2 at minimum
* width between neighbouring tracks is taken as 0.2 fF/um.

.subckt bank_route qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vss

* counter A, channels 8 to 11
xwa1  qa1  vss cparasitic c=6.4f   $ 32 um
xwab1 qab1 vss cparasitic c=6.4f
xwa2  qa2  vss cparasitic c=7.2f   $ 36 um
xwab2 qab2 vss cparasitic c=7.2f
xwa3  qa3  vss cparasitic c=8.0f   $ 40 um
xwab3 qab3 vss cparasitic c=8.0f
xwa4  qa4  vss cparasitic c=8.8f   $ 44 um
xwab4 qab4 vss cparasitic c=8.8f

* counter B, channels 12 to 15
xwb1  qb1  vss cparasitic c=9.6f   $ 48 um
xwbb1 qbb1 vss cparasitic c=9.6f
xwb2  qb2  vss cparasitic c=10.4f  $ 52 um
xwbb2 qbb2 vss cparasitic c=10.4f
xwb3  qb3  vss cparasitic c=11.2f  $ 56 um
xwbb3 qbb3 vss cparasitic c=11.2f
xwb4  qb4  vss cparasitic c=12.0f  $ 60 um
xwbb4 qbb4 vss cparasitic c=12.0f

.ends bank_route
