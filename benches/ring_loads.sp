* =============================================================================
* ring_loads.sp   Next-stage loads of the ring phases for benches
* =============================================================================
* Every phase carries the input device of its sense amplifier, and phase 7
* also the counter buffer's input, as in the slice.

.subckt ring_loads p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7

* sense amplifier input devices
xlp0 0 p0 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln0 0 n0 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp1 0 p1 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln1 0 n1 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp2 0 p2 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln2 0 n2 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp3 0 p3 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln3 0 n3 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp4 0 p4 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln4 0 n4 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp5 0 p5 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln5 0 n5 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp6 0 p6 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln6 0 n6 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xlp7 0 p7 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6
xln7 0 n7 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=6

* counter buffer input on phase 7, with its route and the core's own input
* wiring from the extraction
xlb0 0 p7 0 0 sg13_lv_nmos w=1.15u l=0.13u
xlb1 0 n7 0 0 sg13_lv_nmos w=1.15u l=0.13u
xtap p7 n7 0 tap_route
xcp7 p7 0 cparasitic c=1.3f
xcn7 n7 0 cparasitic c=1.1f

.ends ring_loads
