Anorad timing bench: decision and release times of the comparator and phases
* ----------------------------------------------------------------------------
* timing.spice    Strobe to decision to release, 1 mV and 50 mV inputs
* ----------------------------------------------------------------------------

.include ../cells/phases.spice
.include ../cells/comparator.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The phases block runs at 4 MHz and strobes the comparator, whose inputs sit
* at 0.8 V with +1, -1, +50 and -50 mV in turn, one level per cycle from
* cycle 4 on. The set that amplifies changes every cycle, as in a frame.
.param tcyc = 250n
.param t4   = {200n + 4*tcyc}

vdda     vdda_src 0 {vdd}
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vclk     clk_src 0 pulse(0 {vdd} 200n 2n 2n {tcyc/2 - 2n} {tcyc})
rclk     clk_src clk 50
vamp     amp_src 0 pulse(0 {vdd} {200n + tcyc/2} 0.5n 0.5n {tcyc - 0.5n} {2*tcyc})
ramp     amp_src w_amp 1k
vzero    zero_src 0 0
rin      zero_src w_in 1k
rzero    zero_src w_zero 1k
rxfer    zero_src w_xfer 1k
rfen     zero_src force_en 1k
rfval    zero_src force_val 1k

* input changes half a cycle before each strobe, through 1 kOhm
vdiff    diff 0 pwl(0 1m {t4 + 1*tcyc - tcyc/2} 1m {t4 + 1*tcyc - tcyc/2 + 1n} -1m
+        {t4 + 2*tcyc - tcyc/2} -1m {t4 + 2*tcyc - tcyc/2 + 1n} 50m
+        {t4 + 3*tcyc - tcyc/2} 50m {t4 + 3*tcyc - tcyc/2 + 1n} -50m)
binp     inp_src 0 v = 0.8 + v(diff)/2
binn     inn_src 0 v = 0.8 - v(diff)/2
rinp     inp_src inp 1k
rinn     inn_src inn 1k
* each comparator input carries an OTA output's load
cinp     inp 0 1.5p
cinn     inn 0 1.5p

xphases  clk w_amp w_in w_zero w_xfer done strobe sum_rst dlat
+        a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+        cmref cmref_b cmout cmout_b vdda vssa phases
xcmp     inp inn strobe force_en force_val q qb done vdda vssa comparator

* phase loads: plain switch gates on the early and late groups
cl_tops  a_top_s 0 20f
cl_tops2 b_top_s 0 20f
cl_amp   a_amp 0 60f
cl_bamp  b_amp 0 60f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu trtol=1
tran 0.1n 2.3u 0 2n
let h = vecmax(v(vdda))/2
let levels = vector(4)
let levels[0] = 1
let levels[1] = -1
let levels[2] = 50
let levels[3] = -50
let k = 0
while k < 4
  let edge = 200e-9 + (4 + k)*250e-9
  let after = edge + 100e-9
  meas tran tclk when v(clk)=$&h rise=1 from=$&edge
  meas tran tstr when v(strobe)=$&h rise=1 from=$&edge
  meas tran tdone when v(done)=$&h rise=1 from=$&edge
  meas tran trel when v(dlat)=$&h rise=1 from=$&edge
  meas tran tgap when v(dlat)=$&h fall=1 from=$&edge
  meas tran qend find v(q) at=$&after
  let lv = levels[k]
  let decide = (tdone - tstr)*1e9
  let release = (trel - tdone)*1e9
  let gap = (tgap - trel)*1e9
  let qbit = qend > h
  echo "timing input $&lv mV strobe_to_decision $&decide ns decision_to_release $&release ns gap $&gap ns q $&qbit"
  let k = k + 1
end
.endc

.end
