* =============================================================================
* tune_net.sp   Resistive tuning network of the ring's bottom rail
* =============================================================================
* The 500 ohm source impedance of the input is part of Rconn, so 300 ohm is
* drawn for an Rconn of 800 ohm. The network gain Rgnd / (Rconn + Rgnd) is
* held near 0.35 so that a stopped ring sits at 0.28 V or less at 0.8 V input
* in the slow cold corner, where it must still start.

.subckt tune_net vin vtune vss

* Rconn, drawn part
xrconn vin   vtune vss rppd w=2u l=2.04u  $ 300 ohm; 2 um wide so contacts stay under 12% of it

* Rgnd
xrgnd  vtune vss   vss rppd w=2u l=2.82u  $ 400 ohm; same width, so both track
.ends tune_net
