* =============================================================================
* delay_cell.sp   Feed-forward delay cell of the ring oscillator
* =============================================================================
* NMOS sources sit on vtune and their bulk on the substrate (node 0), so the
* body effect grows with the input.
*
* Every device is 0.15 um long. The slightly longer channel keeps the ring
* at 1.69 GHz or less at 0 V input at ff, 1.32 V, -40 C, where the counter
* must not wrap. The start_aid block kicks a stopped ring, so the length is
* no longer set by start-up from noise at ss, 1.08 V, -40 C.

.subckt delay_cell inp inn ffp ffn outp outn vdd vtune

* main pair, driven by stage n-1
xmp1 outp inn vdd   vdd sg13_lv_pmos w=1.2u  l=0.15u  $ twice the NMOS, for a trip point near mid-swing
xmn1 outp inn vtune 0   sg13_lv_nmos w=0.6u  l=0.15u  $ sets ring current and speed with its loads
xmp2 outn inp vdd   vdd sg13_lv_pmos w=1.2u  l=0.15u  $ as xmp1
xmn2 outn inp vtune 0   sg13_lv_nmos w=0.6u  l=0.15u  $ as xmn1

* feed-forward pair, driven by stage n-2
xmp3 outp ffn vdd   vdd sg13_lv_pmos w=0.6u  l=0.15u  $ half the main pair, kept weak for start-up
xmn3 outp ffn vtune 0   sg13_lv_nmos w=0.3u  l=0.15u  $ as xmp3
xmp4 outn ffp vdd   vdd sg13_lv_pmos w=0.6u  l=0.15u  $ as xmp3
xmn4 outn ffp vtune 0   sg13_lv_nmos w=0.3u  l=0.15u  $ as xmp3

* latch pair
xmp5 outp outn vdd   vdd sg13_lv_pmos w=0.3u  l=0.15u  $ a quarter of the main pair, holds the outputs apart
xmn5 outp outn vtune 0   sg13_lv_nmos w=0.15u l=0.15u  $ minimum width
xmp6 outn outp vdd   vdd sg13_lv_pmos w=0.3u  l=0.15u  $ as xmp5
xmn6 outn outp vtune 0   sg13_lv_nmos w=0.15u l=0.15u  $ as xmn5

.ends delay_cell
