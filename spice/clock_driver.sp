* =============================================================================
* clock_driver.sp   Two-inverter clock buffer for the sense bank
* =============================================================================
* Both stages are skewed for the rising clk edge, which starts every
* decision. The falling edge only starts the reset and is slow.

.subckt clock_driver clkin clk vdd vss

* input stage
xinn  clkb clkin vss vss sg13_lv_nmos w=3u  l=0.13u ng=2  $ low trip point, switches early on the clkin edge
xinp  clkb clkin vdd vdd sg13_lv_pmos w=1u  l=0.13u       $ only restores clkb during reset

* output stage
xoutn clk  clkb  vss vss sg13_lv_nmos w=2u  l=0.13u ng=2  $ only discharges clk for the reset
xoutp clk  clkb  vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8  $ drives the sixteen clk pins and their wire

.ends clock_driver
