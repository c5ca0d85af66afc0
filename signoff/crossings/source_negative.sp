* =============================================================================
* source_negative.sp   Input at -0.1 V as a Norton current
* =============================================================================

* Behind the benches' 500 ohm source, a current of offset / 500 into vin
* moves the input exactly as an offset on the source would.
.param offset=-0.1
ioffset 0 vin dc {offset / 500}
