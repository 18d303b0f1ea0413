Anorad OTA unit bench, closed-loop residue step
* ----------------------------------------------------------------------------
* ota_step.spice    Residue step settling in 10-bit and fast mode
* ----------------------------------------------------------------------------

.include ../../cells/ota.spice

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

* I_ref at its slow-corner value in every corner, so the figures are worst case
.param iref_10b  = 3.5u
.param iref_fast = 7u
.param period_10b  = 625n
.param period_fast = 250n
.param warmup = 10
.param dv     = 0.321

* ----------------------------------------------------------------------------
* One residue stage around the OTA
* ----------------------------------------------------------------------------

.subckt residue_bench vdda vssa vcm vcmi outp outn iref=3.5u period=625n
+ warmup=10 dv=0.321
.param t0 = 50n
.param ts1 = {t0 + warmup*period + 10n}
.param ts2 = {ts1 + 3*period}
.param ts3 = {ts2 + 3*period}
.param ts4 = {ts3 + 3*period}

* bias block stand-in: current sources with 100 MOhm in parallel for a finite output resistance
iibp  ibp  vssa {iref}
ribp  ibp  vssa 100meg
iibn  vdda ibn  {iref}
ribn  vdda ibn  100meg

* CMFB phases through kit inverters, 50 Ohm source and 2 ns edges
vref  pref 0 pulse(0 {vdd} {t0 + 15n} 2n 2n {period/2 - 17n} {period})
vout  pout 0 pulse(0 {vdd} {t0 + period/2 + 2n} 2n 2n {period/2 - 6n} {period})
rref  pref dref 50
rout  pout dout 50
xiref1 dref    vssa vssa vdda vdda cmref_b sky130_fd_sc_hd__inv_2
xiref2 cmref_b vssa vssa vdda vdda cmref   sky130_fd_sc_hd__inv_2
xiout1 dout    vssa vssa vdda vdda cmout_b sky130_fd_sc_hd__inv_2
xiout2 cmout_b vssa vssa vdda vdda cmout   sky130_fd_sc_hd__inv_2

xota sump sumn outp outn vcm ibp ibn cmref cmref_b cmout cmout_b vdda vssa ota

* DAC steps of 0.6 V differential output, up, down, down, up
vdacp dacsp 0 pwl(0 0.8 {ts1} 0.8 {ts1 + 1n} {0.8 - dv} {ts2} {0.8 - dv} {ts2 + 1n} 0.8
+ {ts3} 0.8 {ts3 + 1n} {0.8 + dv} {ts4} {0.8 + dv} {ts4 + 1n} 0.8)
vdacn dacsn 0 pwl(0 0.8 {ts1} 0.8 {ts1 + 1n} {0.8 + dv} {ts2} {0.8 + dv} {ts2 + 1n} 0.8
+ {ts3} 0.8 {ts3 + 1n} {0.8 - dv} {ts4} {0.8 - dv} {ts4 + 1n} 0.8)
rdacp dacsp dacp 600
rdacn dacsn dacn 600

* C1 43 units, C2 + C3 46 units in feedback
* Each set is lumped with m because its mismatch plays no part in settling.
xc1p  dacp sump sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=43
xc1n  dacn sumn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=43
xcfp  outp sump sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=46
xcfn  outn sumn sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=46
cw_sump sump 0 20f
cw_sumn sumn 0 20f

* sampling set of 86 units through its 500 Ohm switch, comparator and wiring
rsmpp outp smpp 500
rsmpn outn smpn 500
xcsp  smpp vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
xcsn  smpn vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
ccmp_outp outp 0 10f
ccmp_outn outn 0 10f
cw_outp   outp 0 50f
cw_outn   outn 0 50f

* Operating-point servos. The 1e12 H chokes carry no current in the
* transient, so they only fix the charge on the summing nodes at time zero.
* The control node gets 1 TOhm instead, because a choke there stalls the
* first time step.
bdcp sdcp 0 v = 0.4 + 0.5*(v(outp) - v(outn))
bdcn sdcn 0 v = 0.4 - 0.5*(v(outp) - v(outn))
ldcp sdcp sump 1e12
ldcn sdcn sumn 1e12
bcms scms 0 v = 0.5 + 1000*(0.5*(v(outp) + v(outn)) - v(vcm))
rcms scms xota.cmctl 1e12
.ends residue_bench

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
rdivp vrefp vcm 50k
rdivn vcm vrefn 50k
cdiv  vcm 0 2p
vcmi  vcmi 0 0.4

x10b  vdda vssa vcm vcmi outp10 outn10 residue_bench iref={iref_10b} period={period_10b}
+ warmup={warmup} dv={dv}
xfast vdda vssa vcm vcmi outpf outnf residue_bench iref={iref_fast} period={period_fast}
+ warmup={warmup} dv={dv}

.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(outp10) v(outn10) v(outpf) v(outnf)

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.2n 13.5u 0 0.5n
let vd10 = v(outp10) - v(outn10)
let vdf  = v(outpf) - v(outnf)
let cm10 = 0.5*(v(outp10) + v(outn10))

* steps at t0 + (warmup + 3k) period + 10 ns, 80 and 200 ns windows
let worst10 = 0
let worstf  = 0
let k = 0
while k < 4
  let ts10 = 50e-9 + (10 + 3*k)*625e-9 + 10e-9
  let tsf  = 50e-9 + (10 + 3*k)*250e-9 + 10e-9
  let ta10 = ts10 + 200e-9
  let tb10 = ta10 + 2*625e-9
  let taf  = tsf + 80e-9
  let tbf  = taf + 2*250e-9
  let a10 = -1e9
  let b10 = -1e9
  let af  = -1e9
  let bf  = -1e9
  meas tran a10 find vd10 at=$&ta10
  meas tran b10 find vd10 at=$&tb10
  meas tran af  find vdf  at=$&taf
  meas tran bf  find vdf  at=$&tbf
  if (a10 < -1e8) or (b10 < -1e8) or (af < -1e8) or (bf < -1e8)
    echo "measure failed at step $&k"
    quit 1
  end
  let e10 = 100*abs(a10 - b10)/0.6
  let ef  = 100*abs(af - bf)/0.6
  echo "step $&k: vd10 = $&b10 err10 = $&e10 %, vdf = $&bf errf = $&ef %"
  if e10 > worst10
    let worst10 = e10
  end
  if ef > worstf
    let worstf = ef
  end
  let k = k + 1
end

* output common mode just before the first step, after the CMFB warm-up
let cmf = 0.5*(v(outpf) + v(outnf))
let cm_10b = -1
let cm_fast = -1
meas tran cm_10b find cm10 at=6.26e-6
meas tran cm_fast find cmf at=2.56e-6
if (cm_10b < 0) or (cm_fast < 0)
  echo "common-mode measure failed"
  quit 1
end
echo "err_10b_pct = $&worst10"
echo "err_fast_pct = $&worstf"
echo "out_cm_10b_v = $&cm_10b"
echo "out_cm_fast_v = $&cm_fast"
.endc
.end
