* =============================================================================
* ring8.sp   Eight-stage feed-forward ring, sixteen phases
* =============================================================================
* Cell k takes its main inputs from stage k-1 and its feed-forward inputs from
* stage k-2. Both paths are crossed where they close the loop, which makes the
* loop inverting.

.subckt ring8 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune

* stages
x0 n7 p7 n6 p6 p0 n0 vdd vtune delay_cell
x1 p0 n0 n7 p7 p1 n1 vdd vtune delay_cell
x2 p1 n1 p0 n0 p2 n2 vdd vtune delay_cell
x3 p2 n2 p1 n1 p3 n3 vdd vtune delay_cell
x4 p3 n3 p2 n2 p4 n4 vdd vtune delay_cell
x5 p4 n4 p3 n3 p5 n5 vdd vtune delay_cell
x6 p5 n5 p4 n4 p6 n6 vdd vtune delay_cell
x7 p6 n6 p5 n5 p7 n7 vdd vtune delay_cell

* Phase 7 drives the counter buffer, whose input pair and followers load each
* side like a 1.15u NMOS gate. The other phases carry such a dummy, so that
* all sixteen edges see the same load. Phase 3 carries the start aid's
* detector gates (0.3u) and a smaller dummy.
xdp0 0 p0 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn0 0 n0 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdp1 0 p1 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn1 0 n1 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdp2 0 p2 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn2 0 n2 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdp3 0 p3 0 0 sg13_lv_nmos w=0.85u l=0.13u
xdn3 0 n3 0 0 sg13_lv_nmos w=0.85u l=0.13u
xdp4 0 p4 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn4 0 n4 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdp5 0 p5 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn5 0 n5 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdp6 0 p6 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn6 0 n6 0 0 sg13_lv_nmos w=1.15u l=0.13u

* start aid
xaid p3 n3 vdd vtune 0 start_aid

* estimated wire, phase to sense bank
* The floorplan places the ring over channels 0 to 7 and gives each phase
* 7.5 um to its channel. The buffer route of phase 7 is tap_route.
xwp0 p0 0 cparasitic c=1.5f
xwn0 n0 0 cparasitic c=1.5f
xwp1 p1 0 cparasitic c=1.5f
xwn1 n1 0 cparasitic c=1.5f
xwp2 p2 0 cparasitic c=1.5f
xwn2 n2 0 cparasitic c=1.5f
xwp3 p3 0 cparasitic c=1.5f
xwn3 n3 0 cparasitic c=1.5f
xwp4 p4 0 cparasitic c=1.5f
xwn4 n4 0 cparasitic c=1.5f
xwp5 p5 0 cparasitic c=1.5f
xwn5 n5 0 cparasitic c=1.5f
xwp6 p6 0 cparasitic c=1.5f
xwn6 n6 0 cparasitic c=1.5f
xwp7 p7 0 cparasitic c=1.5f
xwn7 n7 0 cparasitic c=1.5f

.ends ring8
