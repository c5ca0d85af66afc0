* =============================================================================
* bank_route.sp   Estimated wire from the counter outputs to the sense bank
* =============================================================================
* The counter core sits beside channel 0 of the bank and each channel takes
* 4 um along it. The counter bits take channels 8 to 15 in the order qb1,
* qa1, qb2, qa2 and so on, so bit 1 carries 32 and 36 um. Metal 2 at minimum
* width between neighbouring tracks is taken as 0.2 fF/um.

.subckt bank_route qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vss

* bit 1, channels 8 and 9
xwb1  qb1  vss cparasitic c=6.4f   $ 32 um
xwbb1 qbb1 vss cparasitic c=6.4f
xwa1  qa1  vss cparasitic c=7.2f   $ 36 um
xwab1 qab1 vss cparasitic c=7.2f

* bit 2, channels 10 and 11
xwb2  qb2  vss cparasitic c=8.0f   $ 40 um
xwbb2 qbb2 vss cparasitic c=8.0f
xwa2  qa2  vss cparasitic c=8.8f   $ 44 um
xwab2 qab2 vss cparasitic c=8.8f

* bit 3, channels 12 and 13
xwb3  qb3  vss cparasitic c=9.6f   $ 48 um
xwbb3 qbb3 vss cparasitic c=9.6f
xwa3  qa3  vss cparasitic c=10.4f  $ 52 um
xwab3 qab3 vss cparasitic c=10.4f

* bit 4, channels 14 and 15
xwb4  qb4  vss cparasitic c=11.2f  $ 56 um
xwbb4 qbb4 vss cparasitic c=11.2f
xwa4  qa4  vss cparasitic c=12.0f  $ 60 um
xwab4 qab4 vss cparasitic c=12.0f

.ends bank_route
