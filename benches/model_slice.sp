* model_slice.sp: whole slice and readout at three DC inputs, one transient
.include spice/ring8.sp
.include spice/sense_bank.sp
.include spice/bank_route.sp
.include spice/slice.sp

* supply, clock and reset
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 9n 0 9.1n {vdd})
rrst rst_src rst_n 2k
crst rst_n 0 5f

* input at 0.1, 0.4 and 0.7 V
* Each level changes midway between clock edges and is then held for a
* clock period before the first sample that is scored, then seven samples.
vsrc src 0 pwl(0 0.1 64n 0.1 64.2n 0.4 128n 0.4 128.2n 0.7)
rsrc src vin 500

* slice
xs vin clk f0 f1 f2 f3 f4 f5 f6 f7 ca1 ca2 ca3 ca4 cb1 cb2 cb3 cb4 vdd 0 slice

* readout, co-simulated in Icarus
.model to_logic  adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model readout   d_cosim    (simulation="ivlng" delay=1e-12 sim_args=["$ROOT/build/cosim/readout_cosim"])
abridge_in [clk rst_n f7 f6 f5 f4 f3 f2 f1 f0 ca4 ca3 ca2 ca1 cb4 cb3 cb2 cb1]
+          [dclk drst df7 df6 df5 df4 df3 df2 df1 df0 da4 da3 da2 da1 db4 db3 db2 db1] to_logic
areadout   [dclk drst df7 df6 df5 df4 df3 df2 df1 df0 da4 da3 da2 da1 db4 db3 db2 db1]
+          [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] readout
abridge_out [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] [c7 c6 c5 c4 c3 c2 c1 c0 valid] to_analog

* ring kicked at power-up; the startup bench covers a symmetric start
.ic v(xs.p0)=0 v(xs.n0)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* Codes are counted against this run's own waveform, as in the dc bench.
option reltol=1e-3
set xtrtol=7
save v(src) v(clk) v(xs.xbank.clk0) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.qa1) v(xs.qa2) v(xs.qa3) v(xs.qa4) v(xs.qb1) v(xs.qb2) v(xs.qb3) v(xs.qb4)
tran 20p 213n 0 uic
wrdata model_slice v(src) v(clk) v(xs.xbank.clk0) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(xs.p0) v(xs.p1) v(xs.p2) v(xs.p3) v(xs.p4) v(xs.p5) v(xs.p6) v(xs.p7) v(xs.n0) v(xs.n1) v(xs.n2) v(xs.n3) v(xs.n4) v(xs.n5) v(xs.n6) v(xs.n7) v(xs.qa1) v(xs.qa2) v(xs.qa3) v(xs.qa4) v(xs.qb1) v(xs.qb2) v(xs.qb3) v(xs.qb4)
.endc
