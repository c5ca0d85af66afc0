* =============================================================================
* tune_net.sp   Resistive tuning network of the ring's bottom rail
* =============================================================================
* The 500 ohm source impedance of the input is part of Rconn, so the drawn
* Rconn is 500 ohm short of the load-line value (800 ohm). Both resistors are
* 2 um wide so that contact resistance stays under 4% of the total.

.subckt tune_net vin vtune vss

* Rconn, 300 ohm drawn
xrconn vin vtune vss rppd w=2u l=2.04u

* Rgnd, 400 ohm
xrgnd vtune vss vss rppd w=2u l=2.82u

.ends tune_net
