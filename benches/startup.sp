* startup bench: ring start-up from a symmetric power-up, stop at vdd input and restart
.include spice/ring8.sp
.include spice/bank_route.sp
.include benches/ring_loads.sp

* supply ramp, 0 to vdd in 5 ns
* The DC value is the full supply, so that .noise sees the powered ring.
.param tramp=5n
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* input: 0.8 V, then held at vdd for 20 periods of the slowest ring at 0.8 V
* (6.2 ns at slow_cold), then 0.8 V again for 106 ns, room for a restart
* as slow as the power-up
.param texc=100n thold=130n tedge=2n
vsrc src 0 dc 0.8 pwl(0 0.8 {texc} 0.8 {texc+tedge} {vdd} {texc+tedge+thold} {vdd} {texc+2*tedge+thold} 0.8)

* one copy: source resistance, network, ring, loads and noise currents
.subckt start_copy src vdd p0 n0 vtune
rsrc src vin 500
* ring and tuning network
xtune vin vtune 0 tune_net
xring p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 vdd vtune ring8

* next-stage loads
xloads p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 ring_loads

* device noise stand-in
* Devices are silent in transient, so seeded Gaussian currents are injected
* on every phase node. They are updated every 100 ps, which keeps their
* density flat over the ring's own band (to 1.6 GHz within 8%) while the
* update breakpoints no longer set the time step.
inp0 0 p0 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn0 0 n0 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp1 0 p1 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn1 0 n1 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp2 0 p2 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn2 0 n2 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp3 0 p3 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn3 0 n3 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp4 0 p4 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn4 0 n4 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp5 0 p5 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn5 0 n5 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp6 0 p6 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn6 0 n6 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inp7 0 p7 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
inn7 0 n7 dc 0 trrandom(2 {tnoise} 0 {sigma} 0)
.ends start_copy

.param sigma=0 tnoise=100p

* three copies, each with its own noise draws
xa src vdd a_p0 a_n0 a_vtune start_copy
xb src vdd b_p0 b_n0 b_vtune start_copy
xc src vdd c_p0 c_n0 c_vtune start_copy

* injection point for the noise sizing
inoise 0 a_p0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=6

* noise sizing at the powered, symmetric operating point
* The .noise figure is the whole ring's noise referred to one phase node.
* Sixteen independent sources of equal transimpedance to that node give the
* same noise there with a quarter of its sigma each. This is an estimate,
* since the transimpedances from the other nodes differ.
noise v(a_p0) inoise dec 20 1e8 1e10
let density = noise1.inoise_spectrum[20]
let level = density*sqrt(1/(2*100e-12))/sqrt(16)
echo "noise_density_pa_rthz = $&density"
alterparam sigma = $&level
echo "noise_sigma_a = $&level"

* power-up from a discharged circuit, the hold at vdd and the return
* The figures are times of tens of periods and cycle counts, so the run uses
* the default reltol and a 50 ps step limit, which moves the ring period by
* 0.2% against a 20 ps limit. The raw points are written, not a grid.
reset
option reltol=1e-3
save v(a_p0) v(a_n0) v(xa.p1) v(xa.p2) v(xa.p3) v(xa.p4) v(xa.p5) v(xa.p6) v(xa.p7) v(xa.n1) v(xa.n2) v(xa.n3) v(xa.n4) v(xa.n5) v(xa.n6) v(xa.n7) v(b_p0) v(b_n0) v(xb.p1) v(xb.p2) v(xb.p3) v(xb.p4) v(xb.p5) v(xb.p6) v(xb.p7) v(xb.n1) v(xb.n2) v(xb.n3) v(xb.n4) v(xb.n5) v(xb.n6) v(xb.n7) v(c_p0) v(c_n0) v(xc.p1) v(xc.p2) v(xc.p3) v(xc.p4) v(xc.p5) v(xc.p6) v(xc.p7) v(xc.n1) v(xc.n2) v(xc.n3) v(xc.n4) v(xc.n5) v(xc.n6) v(xc.n7)
tran 20p 340n 0 50p uic
wrdata startup_a v(a_p0) v(a_n0) v(xa.p1) v(xa.p2) v(xa.p3) v(xa.p4) v(xa.p5) v(xa.p6) v(xa.p7) v(xa.n1) v(xa.n2) v(xa.n3) v(xa.n4) v(xa.n5) v(xa.n6) v(xa.n7)
wrdata startup_b v(b_p0) v(b_n0) v(xb.p1) v(xb.p2) v(xb.p3) v(xb.p4) v(xb.p5) v(xb.p6) v(xb.p7) v(xb.n1) v(xb.n2) v(xb.n3) v(xb.n4) v(xb.n5) v(xb.n6) v(xb.n7)
wrdata startup_c v(c_p0) v(c_n0) v(xc.p1) v(xc.p2) v(xc.p3) v(xc.p4) v(xc.p5) v(xc.p6) v(xc.p7) v(xc.n1) v(xc.n2) v(xc.n3) v(xc.n4) v(xc.n5) v(xc.n6) v(xc.n7)
.endc
.end
