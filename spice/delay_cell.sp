* =============================================================================
* delay_cell.sp   Feed-forward delay cell of the ring oscillator
* =============================================================================
* NMOS sources sit on vtune and their bulk on the substrate (node 0), so the
* body effect grows with the input.

.subckt delay_cell inp inn ffp ffn outp outn vdd vtune

* main pair, driven by stage n-1
xmp1 outp inn vdd   vdd sg13_lv_pmos w=1.2u l=0.18u
xmn1 outp inn vtune 0   sg13_lv_nmos w=0.6u l=0.18u
xmp2 outn inp vdd   vdd sg13_lv_pmos w=1.2u l=0.18u
xmn2 outn inp vtune 0   sg13_lv_nmos w=0.6u l=0.18u

* feed-forward pair, driven by stage n-2
xmp3 outp ffn vdd   vdd sg13_lv_pmos w=0.6u l=0.18u
xmn3 outp ffn vtune 0   sg13_lv_nmos w=0.3u l=0.18u
xmp4 outn ffp vdd   vdd sg13_lv_pmos w=0.6u l=0.18u
xmn4 outn ffp vtune 0   sg13_lv_nmos w=0.3u l=0.18u

* latch pair
xmp5 outp outn vdd   vdd sg13_lv_pmos w=0.3u l=0.18u
xmn5 outp outn vtune 0   sg13_lv_nmos w=0.15u l=0.18u
xmp6 outn outp vdd   vdd sg13_lv_pmos w=0.3u l=0.18u
xmn6 outn outp vtune 0   sg13_lv_nmos w=0.15u l=0.18u

.ends delay_cell
