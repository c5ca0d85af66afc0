cosim_check: readout through d_cosim, constant step of 91 codes
* =============================================================================
* cosim_check.sp   Readout co-simulation through d_cosim
* =============================================================================

* =============================================================================
* Sense-amplifier outputs
* =============================================================================

* Sample k holds s = 200 + 91 k (modulo 256), applied 0.6 ns after its clock
* edge. The counter bits are those of a settled double counter: B holds C and
* A(n) holds B(n) xor B(n-1), with phase 0 in place of B0. A mux chain that
* picks A1 where phase 0 reads 1 therefore decodes C wrongly.

vf7 f7_src 0  pwl(0 0  12.60n 0  12.65n {vdd}  20.60n {vdd}
+                 20.65n 0  36.60n 0  36.65n {vdd}  52.60n {vdd}
+                 52.65n 0  60.60n 0  60.65n {vdd}  76.60n {vdd}
+                 76.65n 0  84.60n 0  84.65n {vdd}  100.60n {vdd}
+                 100.65n 0  116.60n 0  116.65n {vdd})
vf6 f6_src 0  pwl(0 0  12.60n 0  12.65n {vdd}  28.60n {vdd}
+                 28.65n 0  36.60n 0  36.65n {vdd}  52.60n {vdd}
+                 52.65n 0  60.60n 0  60.65n {vdd}  76.60n {vdd}
+                 76.65n 0  92.60n 0  92.65n {vdd}  100.60n {vdd}
+                 100.65n 0  116.60n 0  116.65n {vdd})
vf5 f5_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  12.60n 0
+                 12.65n {vdd}  28.60n {vdd}  28.65n 0  36.60n 0
+                 36.65n {vdd}  52.60n {vdd}  52.65n 0  68.60n 0
+                 68.65n {vdd}  76.60n {vdd}  76.65n 0  92.60n 0
+                 92.65n {vdd}  100.60n {vdd}  100.65n 0  116.60n 0
+                 116.65n {vdd})
vf4 f4_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  12.60n 0
+                 12.65n {vdd}  28.60n {vdd}  28.65n 0  44.60n 0
+                 44.65n {vdd}  52.60n {vdd}  52.65n 0  68.60n 0
+                 68.65n {vdd}  76.60n {vdd}  76.65n 0  92.60n 0
+                 92.65n {vdd}  108.60n {vdd}  108.65n 0  116.60n 0
+                 116.65n {vdd})
vf3 f3_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  20.60n 0
+                 20.65n {vdd}  28.60n {vdd}  28.65n 0  44.60n 0
+                 44.65n {vdd}  52.60n {vdd}  52.65n 0  68.60n 0
+                 68.65n {vdd}  84.60n {vdd}  84.65n 0  92.60n 0
+                 92.65n {vdd}  108.60n {vdd}  108.65n 0  116.60n 0
+                 116.65n {vdd})
vf2 f2_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  20.60n 0
+                 20.65n {vdd}  28.60n {vdd}  28.65n 0  44.60n 0
+                 44.65n {vdd}  60.60n {vdd}  60.65n 0  68.60n 0
+                 68.65n {vdd}  84.60n {vdd}  84.65n 0  92.60n 0
+                 92.65n {vdd}  108.60n {vdd}  108.65n 0)
vf1 f1_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  20.60n 0
+                 20.65n {vdd}  36.60n {vdd}  36.65n 0  44.60n 0
+                 44.65n {vdd}  60.60n {vdd}  60.65n 0  68.60n 0
+                 68.65n {vdd}  84.60n {vdd}  84.65n 0  100.60n 0
+                 100.65n {vdd}  108.60n {vdd}  108.65n 0)
vf0 f0_src 0  pwl(0 {vdd}  12.60n {vdd}  12.65n 0  20.60n 0
+                 20.65n {vdd}  36.60n {vdd}  36.65n 0  44.60n 0
+                 44.65n {vdd}  60.60n {vdd}  60.65n 0  76.60n 0
+                 76.65n {vdd}  84.60n {vdd}  84.65n 0  100.60n 0
+                 100.65n {vdd}  108.60n {vdd}  108.65n 0)
va4 a4_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  20.60n 0
+                 20.65n {vdd}  28.60n {vdd}  28.65n 0  44.60n 0
+                 44.65n {vdd}  52.60n {vdd}  52.65n 0  60.60n 0
+                 60.65n {vdd}  76.60n {vdd}  76.65n 0  84.60n 0
+                 84.65n {vdd}  100.60n {vdd}  100.65n 0  108.60n 0
+                 108.65n {vdd}  116.60n {vdd}  116.65n 0)
va3 a3_src 0  pwl(0 0  4.60n 0  4.65n {vdd}  20.60n {vdd}
+                 20.65n 0  28.60n 0  28.65n {vdd}  44.60n {vdd}
+                 44.65n 0  60.60n 0  60.65n {vdd}  76.60n {vdd}
+                 76.65n 0  84.60n 0  84.65n {vdd}  100.60n {vdd}
+                 100.65n 0  116.60n 0  116.65n {vdd})
va2 a2_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  12.60n 0
+                 12.65n {vdd}  20.60n {vdd}  20.65n 0  28.60n 0
+                 28.65n {vdd}  36.60n {vdd}  36.65n 0  52.60n 0
+                 52.65n {vdd}  60.60n {vdd}  60.65n 0  68.60n 0
+                 68.65n {vdd}  76.60n {vdd}  76.65n 0  84.60n 0
+                 84.65n {vdd}  92.60n {vdd}  92.65n 0  108.60n 0
+                 108.65n {vdd}  116.60n {vdd}  116.65n 0)
va1 a1_src 0  pwl(0 {vdd}  12.60n {vdd}  12.65n 0  36.60n 0
+                 36.65n {vdd}  60.60n {vdd}  60.65n 0  84.60n 0
+                 84.65n {vdd}  108.60n {vdd}  108.65n 0)
vb4 b4_src 0  pwl(0 0  4.60n 0  4.65n {vdd}  12.60n {vdd}
+                 12.65n 0  28.60n 0  28.65n {vdd}  36.60n {vdd}
+                 36.65n 0  44.60n 0  44.65n {vdd}  60.60n {vdd}
+                 60.65n 0  68.60n 0  68.65n {vdd}  84.60n {vdd}
+                 84.65n 0  92.60n 0  92.65n {vdd}  100.60n {vdd}
+                 100.65n 0  116.60n 0  116.65n {vdd})
vb3 b3_src 0  pwl(0 {vdd}  12.60n {vdd}  12.65n 0  20.60n 0
+                 20.65n {vdd}  36.60n {vdd}  36.65n 0  52.60n 0
+                 52.65n {vdd}  68.60n {vdd}  68.65n 0  76.60n 0
+                 76.65n {vdd}  92.60n {vdd}  92.65n 0  108.60n 0
+                 108.65n {vdd})
vb2 b2_src 0  pwl(0 {vdd}  4.60n {vdd}  4.65n 0  12.60n 0
+                 12.65n {vdd}  28.60n {vdd}  28.65n 0  36.60n 0
+                 36.65n {vdd}  44.60n {vdd}  44.65n 0  52.60n 0
+                 52.65n {vdd}  60.60n {vdd}  60.65n 0  68.60n 0
+                 68.65n {vdd}  84.60n {vdd}  84.65n 0  92.60n 0
+                 92.65n {vdd}  100.60n {vdd}  100.65n 0  108.60n 0
+                 108.65n {vdd}  116.60n {vdd}  116.65n 0)
vb1 b1_src 0  pwl(0 0  20.60n 0  20.65n {vdd}  44.60n {vdd}
+                 44.65n 0  76.60n 0  76.65n {vdd}  100.60n {vdd}
+                 100.65n 0)

rf7 f7_src f7 2k
rf6 f6_src f6 2k
rf5 f5_src f5 2k
rf4 f4_src f4 2k
rf3 f3_src f3 2k
rf2 f2_src f2 2k
rf1 f1_src f1 2k
rf0 f0_src f0 2k
ra4 a4_src a4 2k
ra3 a3_src a3 2k
ra2 a2_src a2 2k
ra1 a1_src a1 2k
rb4 b4_src b4 2k
rb3 b3_src b3 2k
rb2 b2_src b2 2k
rb1 b1_src b1 2k

* input load estimate
cf7 f7 0 5f
cf6 f6 0 5f
cf5 f5 0 5f
cf4 f4 0 5f
cf3 f3 0 5f
cf2 f2 0 5f
cf1 f1 0 5f
cf0 f0 0 5f
ca4 a4 0 5f
ca3 a3 0 5f
ca2 a2 0 5f
ca1 a1 0 5f
cb4 b4 0 5f
cb3 b3 0 5f
cb2 b2 0 5f
cb1 b1 0 5f

* =============================================================================
* Clock and reset
* =============================================================================

vclk   clk_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk   clk_src clk 50
cclk   clk 0 5f
vrst   rst_src 0 pwl(0 0  25n 0  25.1n {vdd})
rrst   rst_src rst_n 2k
crst   rst_n 0 5f

* =============================================================================
* Readout
* =============================================================================

.model to_logic   adc_bridge (in_low={0.4*vdd} in_high={0.6*vdd}
+                             rise_delay=1e-12 fall_delay=1e-12)
.model to_analog  dac_bridge (out_low=0 out_high=1 out_undef=0.5
+                             input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model readout    d_cosim    (simulation="ivlng" delay=1e-12
+                             sim_args=["$ROOT/build/cosim/readout_cosim"])

abridge_in [clk rst_n f7 f6 f5 f4 f3 f2 f1 f0 a4 a3 a2 a1 b4 b3 b2 b1]
+          [dclk drst df7 df6 df5 df4 df3 df2 df1 df0
+           da4 da3 da2 da1 db4 db3 db2 db1] to_logic
areadout   [dclk drst df7 df6 df5 df4 df3 df2 df1 df0
+           da4 da3 da2 da1 db4 db3 db2 db1]
+          [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid] readout
abridge_out [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+           [c7 c6 c5 c4 c3 c2 c1 c0 valid] to_analog

* =============================================================================
* Check
* =============================================================================

* Codes are read at each falling clock edge. Reset is released at 25 ns, so
* the edges at 28 and 36 ns load two real samples and valid rises at 44 ns.

.control

save c7 c6 c5 c4 c3 c2 c1 c0 valid
tran 10p 120n

* codes on a 10 ps grid
* The bridges give levels within rounding of 0 and 1 (0.5 where unknown), so
* codes are compared to 0.01.
let word = 128*v(c7) + 64*v(c6) + 32*v(c5) + 16*v(c4)
+        + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
linearize word v(valid)

let idle_errors = 0
let code_errors = 0
let checked = 0
let k = 0
while k < 14
  let index = 800 * (k + 1)
  let word_now = word[index]
  let valid_now = v(valid)[index]
  if k < 5
    if (abs(word_now) gt 0.01) or (abs(valid_now) gt 0.01)
      let idle_errors = idle_errors + 1
    end
  else
    let checked = checked + 1
    if (abs(word_now - 91) gt 0.01) or (abs(valid_now - 1) gt 0.01)
      let code_errors = code_errors + 1
    end
  end
  let k = k + 1
end

* figures
echo "codes_checked = $&checked"
echo "code_errors = $&code_errors"
echo "idle_errors = $&idle_errors"
.endc

.end
