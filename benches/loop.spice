Anorad loop bench: differential and common-mode loop gain of the stage
* ----------------------------------------------------------------------------
* loop.spice    Phase margins from tone injection in residue, transfer, hold
* ----------------------------------------------------------------------------

.include ../cells/stage.spice
.include ../cells/bias.spice

* ----------------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------------
* The bootstrapped switches have no DC operating point, so the loops are
* measured in a transient. A current of known charge into the summing nodes
* gives the feedback capacitance (T is large at DC), then tones of current
* into the summing nodes give H, and T = H/(Hinf - H) with Hinf = k/(j w).
* Common-mode tones go into both outputs, where Hcm = Zcm/(1 + Tcm) and the
* load impedance Zcm is taken as a capacitance from the highest tone.
.param config  = 0
.param fastbit = 0
.param tset    = 3u
.param qstep   = 10f

* tones: 3 settling and 3 measured periods each
.param f1 = 6meg
.param f2 = 12meg
.param f3 = 24meg
.param f4 = 48meg
.param f5 = 96meg
.param f6 = 400meg
.param t1 = {tset + 0.5u}
.param t2 = {t1 + 6/f1}
.param t3 = {t2 + 6/f2}
.param t4 = {t3 + 6/f3}
.param t5 = {t4 + 6/f4}
.param t6 = {t5 + 6/f5}
.param tcm = {t6 + 6/f6}
* common-mode tones: 4 periods each, 1.5 to 96 MHz
.param g1 = 1.5meg
.param g2 = 3meg
.param c2 = {tcm + 4/g1}
.param c3 = {c2 + 4/g2}
.param c4 = {c3 + 4/f1}
.param c5 = {c4 + 4/f2}
.param c6 = {c5 + 4/f3}
.param tend = {c6 + 4/f5}
* current amplitude per side, about 10 mV at the output near crossover
.param ia = 160n

* ----------------------------------------------------------------------------
* Supplies, reference, input
* ----------------------------------------------------------------------------
vdda     vdda_src 0 pwl(0 0 0.5u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
* residue configuration samples 0.3106 V, so its output sits near zero
vinp     vinp_src 0 {0.8 + (config = 0 ? 0.1553 : 0)}
vinn     vinn_src 0 {0.8 - (config = 0 ? 0.1553 : 0)}
rinp     vinp_src vinp 1k
rinn     vinn_src vinn 1k
vfast    fast_src 0 {fastbit*vdd}
rfast    fast_src fast 1k

xbias    vrefp vrefn vcm vcmi ibp ibn fast vdda vssa bias

* ----------------------------------------------------------------------------
* Phase pins, set once: reset, sample, then the configuration under test
* ----------------------------------------------------------------------------
* 0 residue: A samples the input, then amplifies with D forced to 1
* 1 transfer: A samples zero, then holds C1, C2, C3 in feedback
* 2 hold: B reset, then in feedback with zero charge while A samples
.param tr = 1.5u
.param ts = 2.2u
.param ta = 2.4u
.param on = {vdd}
.subckt pin out level_reset=0 level_sample=0 level_hold=0 tr=1u ts=2u ta=2.2u
vpin src 0 pwl(0 {level_reset} {tr} {level_reset} {tr + 1n} {level_sample}
+ {ts} {level_sample} {ts + 1n} 0 {ta} 0 {ta + 1n} {level_hold})
rpin src out 1k
.ends pin

xa_top   a_top   pin level_reset={on} level_sample={on} level_hold={config = 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_rst   a_rst   pin level_reset={on} level_sample=0 level_hold=0 tr={tr} ts={ts} ta={ta}
xa_fb    a_fb    pin level_reset=0 level_sample=0 level_hold={config < 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_o1    a_o1    pin level_reset=0 level_sample=0 level_hold={config = 1 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_o2    a_o2    pin level_reset=0 level_sample=0 level_hold={config < 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_o3    a_o3    pin level_reset=0 level_sample=0 level_hold={config < 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_amp   a_amp   pin level_reset=0 level_sample=0 level_hold={config = 0 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_in    a_in    pin level_reset=0 level_sample={config = 0 ? on : 0} level_hold={config = 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xa_zero  a_zero  pin level_reset=0 level_sample={config = 1 ? on : 0} level_hold=0 tr={tr} ts={ts} ta={ta}
xb_top   b_top   pin level_reset={on} level_sample={on} level_hold={config < 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xb_rst   b_rst   pin level_reset={on} level_sample={on} level_hold=0 tr={tr} ts={ts} ta={ta}
xb_fb    b_fb    pin level_reset=0 level_sample=0 level_hold={config = 2 ? on : 0} tr={tr} ts={ts} ta={ta}
xb_o1    b_o1    pin level_reset=0 level_sample=0 level_hold={on} tr={tr} ts={ts} ta={ta}
xb_o2    b_o2    pin level_reset=0 level_sample=0 level_hold={on} tr={tr} ts={ts} ta={ta}
xb_o3    b_o3    pin level_reset=0 level_sample=0 level_hold={config = 2 ? on : 0} tr={tr} ts={ts} ta={ta}
rb_amp   b_amp   vssa 1k
vforce   force_src 0 {vdd}
rforce   force_src force 1k
* A top plate must open before its bottom plates: a_top and a_in/a_zero
* fall together at ts, the bottom-plate switches are slower to open than
* the plain top-plate NMOS
vstrobe  strobe_src 0 0
rstrobe  strobe_src strobe 1k
vdlat    dlat_src 0 {vdd}
rdlat    dlat_src dlat 1k
* CMFB refresh and output phases at 1.6 MHz
vcmref   cmref_src 0 pulse(0 {vdd} 15n 0.3n 0.3n 295n 625n)
rcmref   cmref_src cmref 1k
vcmout   cmout_src 0 pulse(0 {vdd} 315n 0.3n 0.3n 305n 625n)
rcmout   cmout_src cmout 1k

xdut     vinp vinn vrefp vrefn vcm vcmi ibp ibn
+        a_top a_rst a_fb a_o1 a_o2 a_o3 a_amp a_in a_zero
+        b_top b_rst b_fb b_o1 b_o2 b_o3 b_amp
+        force force strobe dlat cmref cmout d vdda vssa stage

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* charge step, differential tones into the summing nodes, then common-mode
* tones into both outputs
.func win(t, a, b) {(t >= a) * (t < b)}
.func tone(t, a, f) {ia*f/f1*sin(6.283185307*f*(t - a))}
.func diffwave(t) {qstep/20n*win(t, tset, tset + 20n)
+        + win(t, t1, t2)*tone(t, t1, f1) + win(t, t2, t3)*tone(t, t2, f2)
+        + win(t, t3, t4)*tone(t, t3, f3) + win(t, t4, t5)*tone(t, t4, f4)
+        + win(t, t5, t6)*tone(t, t5, f5) + win(t, t6, tcm)*tone(t, t6, f6)}
.func cmwave(t) {4*(win(t, tcm, c2)*tone(t, tcm, g1) + win(t, c2, c3)*tone(t, c2, g2)
+        + win(t, c3, c4)*tone(t, c3, f1) + win(t, c4, c5)*tone(t, c4, f2)
+        + win(t, c5, c6)*tone(t, c5, f3) + win(t, c6, tend)*tone(t, c6, f5))}
binjp    0 xdut.sum_p i = diffwave(time)
binjn    xdut.sum_n 0 i = diffwave(time)
bcmp     0 xdut.outp i = cmwave(time)
bcmn     0 xdut.outn i = cmwave(time)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save xdut.outp xdut.outn

* tone times, as in the parameters above
let tset = 3e-6
let freqs = vector(6)
let freqs[0] = 6e6
let freqs[1] = 12e6
let freqs[2] = 24e6
let freqs[3] = 48e6
let freqs[4] = 96e6
let freqs[5] = 400e6

let run = 0
while run < 6
  setplot const
  let cf = run - 3*floor(run/3)
  let fb = floor(run/3)
  alterparam config = $&cf
  alterparam fastbit = $&fb
  reset
  save xdut.outp xdut.outn
  tran 0.05n 10.8u 0 1n
  linearize
  let vd = v(xdut.outp) - v(xdut.outn)
  let vc = (v(xdut.outp) + v(xdut.outn))/2

* charge step: settled difference across the 20 ns pulse
  let tb = tset - 10e-9
  let tq = tset + 400e-9
  meas tran before find vd at=$&tb
  meas tran after find vd at=$&tq
  echo "loop_step run $&run config $&cf fast $&fb before $&before after $&after"

* differential tones, three periods measured after three settling periods
  let start = tset + 0.5e-6
  let k = 0
  while k < 6
    let f = freqs[k]
    let wa = start + 3/f
    let wb = start + 6/f
    let ps = vd*sin(2*pi*f*(time - start))
    let pc = vd*cos(2*pi*f*(time - start))
    meas tran is avg ps from=$&wa to=$&wb
    meas tran ic avg pc from=$&wa to=$&wb
    echo "loop_tone run $&run kind diff freq $&f sin $&is cos $&ic"
    let start = start + 6/f
    let k = k + 1
  end

* common-mode tones, two periods measured after two settling periods
  let cmfreqs = vector(6)
  let cmfreqs[0] = 1.5e6
  let cmfreqs[1] = 3e6
  let cmfreqs[2] = 6e6
  let cmfreqs[3] = 12e6
  let cmfreqs[4] = 24e6
  let cmfreqs[5] = 96e6
  let k = 0
  while k < 6
    let f = cmfreqs[k]
    let wa = start + 2/f
    let wb = start + 4/f
    let ps = vc*sin(2*pi*f*(time - start))
    let pc = vc*cos(2*pi*f*(time - start))
    meas tran is avg ps from=$&wa to=$&wb
    meas tran ic avg pc from=$&wa to=$&wb
    echo "loop_tone run $&run kind cm freq $&f sin $&is cos $&ic"
    let start = start + 4/f
    let k = k + 1
  end
  setplot const
  destroy all
  let run = run + 1
end
.endc

.end
