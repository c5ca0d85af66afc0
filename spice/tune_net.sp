* =============================================================================
* tune_net.sp   Resistive tuning network of the ring's bottom rail
* =============================================================================
* The 500 ohm source impedance of the input is part of Rconn, so 300 ohm is
* drawn for an Rconn of 800 ohm. The network gain Rgnd / (Rconn + Rgnd) is
* 0.41, which gives the tuning range at ss, 1.08 V, 125 C. A stopped ring
* then sits near 0.34 V at 0.8 V input, too deep below threshold at ss,
* -40 C to start from noise in time, so start_aid kicks it.

.subckt tune_net vin vtune vss

* Rconn, drawn part
xrconn vin   vtune vss rppd w=2u l=2.04u  $ 300 ohm; 2 um wide so contacts stay under 12% of it

* Rgnd
xrgnd  vtune vss   vss rppd w=2u l=4.07u  $ 560 ohm; same width, so both track
.ends tune_net
