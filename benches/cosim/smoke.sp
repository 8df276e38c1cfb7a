* ilcm_ctrl through d_cosim and Icarus, bit order and tracking direction

* bench sources (no IP block here)
vclk clk 0 pulse(0 0.7 2n 20p 20p 1.98n 4n)
vrst rst 0 pwl(0 0 20n 0 20.02n 0.7)
vdiv div 0 pulse(0 0.7 3n 20p 20p 1.98n 4n)
vbbhold bbhold 0 pwl(0 0.7 1200n 0.7 1200.02n 0)
vbbtoggle bbtoggle 0 pulse(0 0.7 2400n 20p 20p 3.98n 8n)
bbb bb 0 v=v(bbhold) + v(bbtoggle)
vrot rot 0 0.7

* logic
aadc [clk rst div bb rot] [dclk drst ddiv dbb drot] adc_in
.model adc_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
adut [dclk drst ddiv dbb drot]
+ [db3 db2 db1 db0 dr1 dr0 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dinj ds2 ds1 ds0 dp3 dp2 dp1 dp0 dlock] ilcm
.model ilcm d_cosim simulation="ivlng" delay=10p
+ sim_args=["build/cosim/ilcm_cosim.vvp" "+strap_track=1" "+strap_range=1" "+strap_band=5" "+strap_dac=40"
+ "+gain=20"]

* codes back to volts, one volt a bit
adac [db3 db2 db1 db0 dr1 dr0 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dinj ds2 ds1 ds0 dp3 dp2 dp1 dp0 dlock]
+ [b3 b2 b1 b0 r1 r0 d6 d5 d4 d3 d2 d1 d0 inj s2 s1 s0 p3 p2 p1 p0 lock] dac_out
.model dac_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p
bband band 0 v=8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
brange range 0 v=2*v(r1) + v(r0)
bcode code 0 v=64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)
bstr strength 0 v=4*v(s2) + 2*v(s1) + v(s0)
bp p 0 v=8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)

.option noinit
.control
tran 10p 3200n
meas tran band_start find v(band) at=100n
meas tran range_start find v(range) at=100n
meas tran code_start find v(code) at=100n
meas tran inj_start find v(inj) at=100n
meas tran strength_start find v(strength) at=100n
meas tran p_start find v(p) at=100n
meas tran lock_start find v(lock) at=100n
meas tran code_up find v(code) at=1200n
meas tran code_down find v(code) at=2400n
meas tran lock_end find v(lock) at=3200n

let failures = 0
if abs(band_start - 5) > 0.1
  echo FAIL band $&band_start, expected 5
  let failures = failures + 1
end
if abs(range_start - 1) > 0.1
  echo FAIL range $&range_start, expected 1
  let failures = failures + 1
end
if code_start < 39.9 or code_start > 44.1
  echo FAIL code $&code_start, expected 40 to 44
  let failures = failures + 1
end
if inj_start < 0.9 or lock_start > 0.1
  echo FAIL inj_en $&inj_start lock $&lock_start, expected 1 and 0
  let failures = failures + 1
end
if abs(strength_start - 7) > 0.1 or abs(p_start - 8) > 0.1
  echo FAIL str $&strength_start p $&p_start, expected 7 and 8
  let failures = failures + 1
end
if code_up < code_start + 10
  echo FAIL bb = 1 took the code from $&code_start to $&code_up, expected up
  let failures = failures + 1
end
if code_down > code_up - 10
  echo FAIL bb = 0 took the code from $&code_up to $&code_down, expected down
  let failures = failures + 1
end
if lock_end < 0.9
  echo FAIL no lock after 200 balanced cycles
  let failures = failures + 1
end
echo codes: range $&range_start band $&band_start dac $&code_start, up to $&code_up, down to $&code_down, lock $&lock_end
if failures > 0
  echo SMOKE FAILED
  quit 1
end
echo SMOKE PASSED
quit 0
.endc
.end
