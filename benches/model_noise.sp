* model_noise.sp: one delay cell at its switching point, output noise
* The rail vtune_v is the ring's own at mid-scale input, from the tune steps.

vdd  vdd   0 {vdd}
vrl  vtune 0 {vtune_v}

* all four inputs on one level; the sweep finds where the outputs meet it
vbias bias 0 dc 0.6 ac 1

* the cell, and the two cells it drives in the ring
xcell  bias bias bias bias outp outn vdd vtune delay_cell
xnext  outp outn bias bias nxp  nxn  vdd vtune delay_cell
xafter nxp  nxn  outp outn afp  afn  vdd vtune delay_cell

* sense amplifier input, dummy and wire on each output, as in the ring
xlp 0 outp 0 0 sg13_lv_nmos w=0.9u  l=0.13u ng=6
xln 0 outn 0 0 sg13_lv_nmos w=0.9u  l=0.13u ng=6
xdp 0 outp 0 0 sg13_lv_nmos w=1.15u l=0.13u
xdn 0 outn 0 0 sg13_lv_nmos w=1.15u l=0.13u
xwp outp 0 cparasitic c=1.5f
xwn outn 0 cparasitic c=1.5f

.control
option numdgt=10
dc vbias 0.2 1.1 1m
let gap = v(outp) - v(bias)
meas dc vswitch when gap=0
alter vbias dc = vswitch
op
print v(outp) v(outn) v(bias)
noise v(outp,outn) vbias dec 40 1meg 200g
setplot noise2
print onoise_total
.endc
