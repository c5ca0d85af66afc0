* =============================================================================
* delay_cell.sp   Feed-forward delay cell of the ring oscillator
* =============================================================================
* NMOS sources sit on vtune and their bulk on the substrate (node 0), so the
* body effect grows with the input.
*
* Every device is 0.18 um long. A stopped ring rests at its symmetric DC
* point, which at ss, 1.08 V, -40 C lies below threshold. The longer channel
* carries about twice the current there, which lets the ring start from noise
* within 100 ns at a 0.8 V input.

.subckt delay_cell inp inn ffp ffn outp outn vdd vtune

* main pair, driven by stage n-1
xmp1 outp inn vdd   vdd sg13_lv_pmos w=1.2u  l=0.18u  $ twice the NMOS, for a trip point near mid-swing
xmn1 outp inn vtune 0   sg13_lv_nmos w=0.6u  l=0.18u  $ sets ring current and speed with its loads
xmp2 outn inp vdd   vdd sg13_lv_pmos w=1.2u  l=0.18u  $ as xmp1
xmn2 outn inp vtune 0   sg13_lv_nmos w=0.6u  l=0.18u  $ as xmn1

* feed-forward pair, driven by stage n-2
xmp3 outp ffn vdd   vdd sg13_lv_pmos w=0.6u  l=0.18u  $ half the main pair, kept weak for start-up
xmn3 outp ffn vtune 0   sg13_lv_nmos w=0.3u  l=0.18u  $ as xmp3
xmp4 outn ffp vdd   vdd sg13_lv_pmos w=0.6u  l=0.18u  $ as xmp3
xmn4 outn ffp vtune 0   sg13_lv_nmos w=0.3u  l=0.18u  $ as xmp3

* latch pair
xmp5 outp outn vdd   vdd sg13_lv_pmos w=0.3u  l=0.18u  $ a quarter of the main pair, holds the outputs apart
xmn5 outp outn vtune 0   sg13_lv_nmos w=0.15u l=0.18u  $ minimum width
xmp6 outn outp vdd   vdd sg13_lv_pmos w=0.3u  l=0.18u  $ as xmp5
xmn6 outn outp vtune 0   sg13_lv_nmos w=0.15u l=0.18u  $ as xmn5

.ends delay_cell
