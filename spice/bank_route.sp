* =============================================================================
* bank_route.sp   Estimated routes of the slice floorplan
* =============================================================================
* Lengths come from the slice floorplan (datasheet section 4). Channels 8 to
* 15 of the bank sit under the counter core, channel 8 centred under its
* output gap, so each counter route drops on metal 4 from its port over the
* core to 1 um below the core's edge and runs along the bank to its
* channel. The two wires of a bit are matched to the longer one. Metal at
* minimum width between neighbouring tracks is taken as 0.2 fF/um.

.subckt bank_route qa1 qa2 qa3 qa4 qab1 qab2 qab3 qab4
+ qb1 qb2 qb3 qb4 qbb1 qbb2 qbb3 qbb4 vss

* bit 1, channels 8 and 9
xwb1  qb1  vss cparasitic c=2.6f   $ 13 um, 12 down and 1 along
xwbb1 qbb1 vss cparasitic c=2.6f   $ matched to qb1
xwa1  qa1  vss cparasitic c=3.4f   $ 17 um, 12 down and 5 along
xwab1 qab1 vss cparasitic c=3.4f   $ matched to qa1

* bit 2, channels 10 and 11
xwb2  qb2  vss cparasitic c=5.8f   $ 29 um, 21 down and 8 along
xwbb2 qbb2 vss cparasitic c=5.8f
xwa2  qa2  vss cparasitic c=6.6f   $ 33 um, 20 down and 13 along
xwab2 qab2 vss cparasitic c=6.6f

* bit 3, channels 12 and 13
xwb3  qb3  vss cparasitic c=9.2f   $ 46 um, 29 down and 17 along
xwbb3 qbb3 vss cparasitic c=9.2f
xwa3  qa3  vss cparasitic c=10.0f  $ 50 um, 29 down and 21 along
xwab3 qab3 vss cparasitic c=10.0f

* bit 4, channels 14 and 15
xwb4  qb4  vss cparasitic c=12.4f  $ 62 um, 38 down and 24 along
xwbb4 qbb4 vss cparasitic c=12.4f
xwa4  qa4  vss cparasitic c=13.2f  $ 66 um, 37 down and 29 along
xwab4 qab4 vss cparasitic c=13.2f

.ends bank_route

* Phase 7 from the ring's corner cell to the buffer inputs at the core's
* lower edge, both wires matched to the longer (n7 to phip).
.subckt tap_route p7 n7 vss
xwp7 p7 vss cparasitic c=0.8f  $ 4 um
xwn7 n7 vss cparasitic c=0.8f  $ 4 um
.ends tap_route
