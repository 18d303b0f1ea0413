Anorad offset bench: decision-level error of the stage, untrimmed
* ----------------------------------------------------------------------------
* offset.spice    Comparator threshold plus next-residue offset over G
* ----------------------------------------------------------------------------

.include ../cells/stage.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* Four segments give the residue of each set at a near-zero held input with
* D forced to 0 and to 1: both sets reset, X samples the output while the
* other set holds zero charge, X amplifies. Then set A holds a 0.3 V input
* and amplifies with D = 1 while vrefp ramps, so the output sweeps +-10 mV in 1 us
* past the comparator, strobed every 20 ns.
.param tseg  = 0.6u
.param t0    = 2.2u
.param t1    = {t0 + 4*tseg}
.param tramp = {t1 + 0.6u}
.param tstop = {tramp + 1u}
.param early = 0
.param late  = 2n
.param gap   = 12n
.param on    = {vdd}

* ----------------------------------------------------------------------------
* Supplies, reference, input
* ----------------------------------------------------------------------------
vdda     vdda_src 0 pwl(0 0 0.5u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 pwl(0 1.1 {tramp} 1.1 {tramp + 1n} 1.0893 {tstop} 1.1107)
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vinp     vinp_src 0 0.95
vinn     vinn_src 0 0.65
rinp     vinp_src vinp 1k
rinn     vinn_src vinn 1k
vfast    fast_src 0 0
rfast    fast_src fast 1k

xbias    vrefp vrefn vcm vcmi ibp ibn fast vdda vssa bias

* ----------------------------------------------------------------------------
* Phase pins
* ----------------------------------------------------------------------------
* One pwl per pin. Segment k starts at t0 + k*tseg: reset for 150 ns,
* sampling to 350 ns, amplifying to the end. Top plates open first, bottom
* plates 2 ns later, and new connections close after a 12 ns gap.
.param s0 = {t0}
.param s1 = {t0 + tseg}
.param s2 = {t0 + 2*tseg}
.param s3 = {t0 + 3*tseg}
.param r  = 150n
.param a  = 350n

* One source per pin: on intervals of each segment, generated from the
* roles above (sample, hold, amplify) and kept as plain pwl lines
va_top    a_top_src 0 pwl(0 0
+ {s0} 0 {s0 + 1n} {on}
+ {s0 + r} {on} {s0 + r + 1n} 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a} {on} {s0 + a + 1n} 0
+ {s1} 0 {s1 + 1n} {on}
+ {s1 + r} {on} {s1 + r + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a} {on} {s1 + a + 1n} 0
+ {s2} 0 {s2 + 1n} {on}
+ {s2 + r} {on} {s2 + r + 1n} 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 5n} {on} {s2 + tseg - 5n + 1n} 0
+ {s3} 0 {s3 + 1n} {on}
+ {s3 + r} {on} {s3 + r + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 5n} {on} {s3 + tseg - 5n + 1n} 0
+ {t1} 0 {t1 + 1n} {on}
+ {t1 + r} {on} {t1 + r + 1n} 0
+ {t1 + r + gap} 0 {t1 + r + gap + 1n} {on}
+ {t1 + a} {on} {t1 + a + 1n} 0)
ra_top    a_top_src a_top 1k
va_rst    a_rst_src 0 pwl(0 0
+ {s0} 0 {s0 + 1n} {on}
+ {s0 + r} {on} {s0 + r + 1n} 0
+ {s1} 0 {s1 + 1n} {on}
+ {s1 + r} {on} {s1 + r + 1n} 0
+ {s2} 0 {s2 + 1n} {on}
+ {s2 + r} {on} {s2 + r + 1n} 0
+ {s3} 0 {s3 + 1n} {on}
+ {s3 + r} {on} {s3 + r + 1n} 0
+ {t1} 0 {t1 + 1n} {on}
+ {t1 + r} {on} {t1 + r + 1n} 0)
ra_rst    a_rst_src a_rst 1k
va_fb     a_fb_src 0 pwl(0 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 3n} {on} {s0 + tseg - 3n + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 3n} {on} {s1 + tseg - 3n + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a + late} {on} {s2 + a + late + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a + late} {on} {s3 + a + late + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
ra_fb     a_fb_src a_fb 1k
va_o1     a_o1_src 0 pwl(0 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a + late} {on} {s0 + a + late + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a + late} {on} {s1 + a + late + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a + late} {on} {s2 + a + late + 1n} 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 3n} {on} {s2 + tseg - 3n + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a + late} {on} {s3 + a + late + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 3n} {on} {s3 + tseg - 3n + 1n} 0)
ra_o1     a_o1_src a_o1 1k
va_o2     a_o2_src 0 pwl(0 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a + late} {on} {s0 + a + late + 1n} 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 3n} {on} {s0 + tseg - 3n + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a + late} {on} {s1 + a + late + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 3n} {on} {s1 + tseg - 3n + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a + late} {on} {s2 + a + late + 1n} 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 3n} {on} {s2 + tseg - 3n + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a + late} {on} {s3 + a + late + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 3n} {on} {s3 + tseg - 3n + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
ra_o2     a_o2_src a_o2 1k
va_o3     a_o3_src 0 pwl(0 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 3n} {on} {s0 + tseg - 3n + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 3n} {on} {s1 + tseg - 3n + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a + late} {on} {s2 + a + late + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a + late} {on} {s3 + a + late + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
ra_o3     a_o3_src a_o3 1k
va_amp    a_amp_src 0 pwl(0 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 3n} {on} {s0 + tseg - 3n + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 3n} {on} {s1 + tseg - 3n + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
ra_amp    a_amp_src a_amp 1k
va_in     a_in_src 0 pwl(0 0
+ {t1 + r + gap} 0 {t1 + r + gap + 1n} {on}
+ {t1 + a + late} {on} {t1 + a + late + 1n} 0)
ra_in     a_in_src a_in 1k
vb_top    b_top_src 0 pwl(0 0
+ {s0} 0 {s0 + 1n} {on}
+ {s0 + r} {on} {s0 + r + 1n} 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 5n} {on} {s0 + tseg - 5n + 1n} 0
+ {s1} 0 {s1 + 1n} {on}
+ {s1 + r} {on} {s1 + r + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 5n} {on} {s1 + tseg - 5n + 1n} 0
+ {s2} 0 {s2 + 1n} {on}
+ {s2 + r} {on} {s2 + r + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a} {on} {s2 + a + 1n} 0
+ {s3} 0 {s3 + 1n} {on}
+ {s3 + r} {on} {s3 + r + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a} {on} {s3 + a + 1n} 0
+ {t1} 0 {t1 + 1n} {on}
+ {t1 + r} {on} {t1 + r + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
rb_top    b_top_src b_top 1k
vb_rst    b_rst_src 0 pwl(0 0
+ {s0} 0 {s0 + 1n} {on}
+ {s0 + r} {on} {s0 + r + 1n} 0
+ {s1} 0 {s1 + 1n} {on}
+ {s1 + r} {on} {s1 + r + 1n} 0
+ {s2} 0 {s2 + 1n} {on}
+ {s2 + r} {on} {s2 + r + 1n} 0
+ {s3} 0 {s3 + 1n} {on}
+ {s3 + r} {on} {s3 + r + 1n} 0
+ {t1} 0 {t1 + 1n} {on}
+ {t1 + r} {on} {t1 + r + 1n} 0)
rb_rst    b_rst_src b_rst 1k
vb_fb     b_fb_src 0 pwl(0 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a + late} {on} {s0 + a + late + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a + late} {on} {s1 + a + late + 1n} 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 3n} {on} {s2 + tseg - 3n + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 3n} {on} {s3 + tseg - 3n + 1n} 0
+ {t1 + r + gap} 0 {t1 + r + gap + 1n} {on}
+ {t1 + a + late} {on} {t1 + a + late + 1n} 0)
rb_fb     b_fb_src b_fb 1k
vb_o1     b_o1_src 0 pwl(0 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a + late} {on} {s0 + a + late + 1n} 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 3n} {on} {s0 + tseg - 3n + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a + late} {on} {s1 + a + late + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 3n} {on} {s1 + tseg - 3n + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a + late} {on} {s2 + a + late + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a + late} {on} {s3 + a + late + 1n} 0
+ {t1 + r + gap} 0 {t1 + r + gap + 1n} {on}
+ {t1 + a + late} {on} {t1 + a + late + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
rb_o1     b_o1_src b_o1 1k
vb_o2     b_o2_src 0 pwl(0 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a + late} {on} {s0 + a + late + 1n} 0
+ {s0 + a + gap} 0 {s0 + a + gap + 1n} {on}
+ {s0 + tseg - 3n} {on} {s0 + tseg - 3n + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a + late} {on} {s1 + a + late + 1n} 0
+ {s1 + a + gap} 0 {s1 + a + gap + 1n} {on}
+ {s1 + tseg - 3n} {on} {s1 + tseg - 3n + 1n} 0
+ {s2 + r + gap} 0 {s2 + r + gap + 1n} {on}
+ {s2 + a + late} {on} {s2 + a + late + 1n} 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 3n} {on} {s2 + tseg - 3n + 1n} 0
+ {s3 + r + gap} 0 {s3 + r + gap + 1n} {on}
+ {s3 + a + late} {on} {s3 + a + late + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 3n} {on} {s3 + tseg - 3n + 1n} 0
+ {t1 + r + gap} 0 {t1 + r + gap + 1n} {on}
+ {t1 + a + late} {on} {t1 + a + late + 1n} 0
+ {t1 + a + gap} 0 {t1 + a + gap + 1n} {on})
rb_o2     b_o2_src b_o2 1k
vb_o3     b_o3_src 0 pwl(0 0
+ {s0 + r + gap} 0 {s0 + r + gap + 1n} {on}
+ {s0 + a + late} {on} {s0 + a + late + 1n} 0
+ {s1 + r + gap} 0 {s1 + r + gap + 1n} {on}
+ {s1 + a + late} {on} {s1 + a + late + 1n} 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 3n} {on} {s2 + tseg - 3n + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 3n} {on} {s3 + tseg - 3n + 1n} 0
+ {t1 + r + gap} 0 {t1 + r + gap + 1n} {on}
+ {t1 + a + late} {on} {t1 + a + late + 1n} 0)
rb_o3     b_o3_src b_o3 1k
vb_amp    b_amp_src 0 pwl(0 0
+ {s2 + a + gap} 0 {s2 + a + gap + 1n} {on}
+ {s2 + tseg - 3n} {on} {s2 + tseg - 3n + 1n} 0
+ {s3 + a + gap} 0 {s3 + a + gap + 1n} {on}
+ {s3 + tseg - 3n} {on} {s3 + tseg - 3n + 1n} 0)
rb_amp    b_amp_src b_amp 1k
ra_zero  a_zero vssa 1k


* forced decision: 0 in segments 0 and 2, 1 in 1 and 3 and during the ramp
vforce   force_src 0 {on}
rforce   force_src force_en 1k
vforcev  forcev_src 0 pwl(0 0 {s1} 0 {s1 + 1n} {on} {s2} {on} {s2 + 1n} 0 {s3} 0 {s3 + 1n} {on})
rforcev  forcev_src force_val 1k
vdlat    dlat_src 0 {on}
rdlat    dlat_src dlat 1k
* strobe every 20 ns during the ramp, high for 10 ns (0.4 mV a strobe)
vstrobe  strobe_src 0 pulse(0 {on} {tramp} 0.2n 0.2n 10n 20n)
rstrobe  strobe_src strobe 100
* CMFB phases at 1.6 MHz
vcmref   cmref_src 0 pulse(0 {on} 15n 0.3n 0.3n 295n 625n)
rcmref   cmref_src cmref 1k
vcmout   cmout_src 0 pulse(0 {on} 315n 0.3n 0.3n 305n 625n)
rcmout   cmout_src cmout 1k

xdut     vinp vinn vrefp vrefn vcm vcmi ibp ibn
+        a_top a_rst a_fb a_o1 a_o2 a_o3 a_amp a_in a_zero
+        b_top b_rst b_fb b_o1 b_o2 b_o3 b_amp
+        force_en force_val strobe dlat cmref cmout d vdda vssa stage

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear
save xdut.outp xdut.outn xdut.q
tran 0.5n 6.25u 0 5n
let vd = v(xdut.outp) - v(xdut.outn)
let half = 0.5*maximum(v(xdut.q))

* held value at the end of sampling and residue at the end of each segment
let seg = 0
while seg < 4
  let th = 2.2e-6 + seg*0.6e-6 + 350e-9 - 2e-9
  let te = 2.2e-6 + (seg + 1)*0.6e-6 - 6e-9
  meas tran held find vd at=$&th
  meas tran resid find vd at=$&te
  echo "offset_segment $&seg held $&held residue $&resid"
  let seg = seg + 1
end

* first strobe after which the decision falls, and the output before it
let tramp = 2.2e-6 + 4*0.6e-6 + 0.6e-6
meas tran tflip when v(xdut.q)=$&half fall=1 td=$&tramp
let k = floor((tflip - tramp)/20e-9)
let tk = tramp + k*20e-9 - 0.5e-9
let tp = tk - 20e-9
meas tran vafter find vd at=$&tk
meas tran vbefore find vd at=$&tp
echo "offset_threshold before $&vbefore after $&vafter"
.endc

.end
