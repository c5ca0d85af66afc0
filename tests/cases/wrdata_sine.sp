wrdata_sine: sine table in the wrdata format read by measure.tcl
* =============================================================================
* wrdata_sine.sp   Source of wrdata_sine.txt for the measure tests
* =============================================================================

* v(a) is 1 + sin(2 pi 1 GHz t), so it crosses 1 V falling at 0.5 ns and
* 1.5 ns and rising at 1.0 ns. i(va) is -v(a) / 1k.

va a 0 sin(1 1 1g)
vb b 0 sin(0 0.5 1g 0.25n)
ra a 0 1k
rb b 0 1k

.control
set wr_singlescale
set wr_vecnames
tran 20p 2n 0 20p
wrdata wrdata_sine.txt v(a) v(b) i(va)
.endc

.end
