Anorad bias unit testbench
* ----------------------------------------------------------------------------
* bias_check.spice    Bias currents, compliance, vcm, vcmi recovery
* ----------------------------------------------------------------------------

.include ../../cells/bias.spice

* ============================================================================
* Supplies and reference
* ============================================================================

vsup     vdda    0       {vdd}
vss      vssa    0       0
vrefp    refp    0       1.1
vrefn    refn    0       0.5
rrefp    refp    vrefp   100
rrefn    refn    vrefn   100
vfast    fastin  0       0
rfast    fastin  fast    10k

* ============================================================================
* Bias with OTA diode loads
* ============================================================================

xbias    vrefp   vrefn   vcm     vcmi    ibp     ibn     fast    vdda    vssa    bias
vsensep  vdda    psense  0
xloadp   ibp     ibp     psense  vdda    sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn   ibn     ibn     nsense  vssa    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsensen  nsense  vssa    0

* second copy with the load nodes forced, for the compliance sweeps
vsup2    vdda2   0       {vdd}
rrefp2   refp    vrefp2  100
rrefn2   refn    vrefn2  100
xbias2   vrefp2  vrefn2  vcm2    vcmi2   ibp2    ibn2    fastoff vdda2   vssa    bias
rfast2   fastoff vssa    10k
vforcep  ibp2    0       0.8
vforcen  ibn2    0       0.75

* ============================================================================
* Top-plate kick on vcmi
* ============================================================================

* 0.8 pF is precharged 0.1 V below vcmi, then switched onto it at 300 ns
vpre     pre     0       0.3
vcharge  charge  0       pulse(1.8 0 200n 2n 2n 1u 2u)
vdump    dump    0       pulse(0 1.8 300n 2n 2n 1u 2u)
xswpre   top     charge  pre     vssa    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswdump  top     dump    vcmi    vssa    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctop    top     vssa            sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6

* ============================================================================
* Analyses
* ============================================================================

.control
set num_threads=1

* operating point, 10-bit mode
op
let vd        = v(vdda)
let iref_ua   = 1e6 * i(vsensen)
let ibp_ua    = 1e6 * i(vsensep)
let own_ua    = 1e6 * (-i(vsup) - i(vsensep) - i(vsensen))
let inject_na = 1e9 * @m.xbias.xmsinj.msky130_fd_pr__pfet_01v8[id]
let vcm_v     = v(vcm)
let vcmi_v    = v(vcmi)
echo "iref_ua = $&iref_ua"
echo "ibp_ua = $&ibp_ua"
echo "own_ua = $&own_ua"
echo "inject_na = $&inject_na"
echo "vcm_v = $&vcm_v"
echo "vcmi_v = $&vcmi_v"

* fast mode
set iref_10b = $&iref_ua
set ibp_10b  = $&ibp_ua
alter vfast dc = $&vd
op
let ratio_ibn = 1e6 * i(vsensen) / $iref_10b
let ratio_ibp = 1e6 * i(vsensep) / $ibp_10b
echo "fast_ratio_ibn = $&ratio_ibn"
echo "fast_ratio_ibp = $&ratio_ibp"
alter vfast dc = 0

* compliance over the load node ranges
let lo = v(vdda) - 1.1
let hi = v(vdda) - 0.8
dc vforcep $&lo $&hi 0.01
let isweep = i(vforcep)
let ibp_span_pct = 100 * (vecmax(isweep) - vecmin(isweep)) / abs(mean(isweep))
echo "ibp_span_pct = $&ibp_span_pct"
dc vforcen 0.6 0.9 0.01
let isweep = i(vforcen)
let ibn_span_pct = 100 * (vecmax(isweep) - vecmin(isweep)) / abs(mean(isweep))
echo "ibn_span_pct = $&ibn_span_pct"

* vcmi kick recovery
save v(vcmi)
tran 0.1n 1u 0 0.2n
let before    = v(vcmi)[0]
let dip_mv    = 1e3 * (before - vecmin(v(vcmi)))
let late      = (abs(v(vcmi) - before) gt 1e-3) * time
let recover_ns = 1e9 * (vecmax(late) - 300e-9)
echo "kick_dip_mv = $&dip_mv"
echo "kick_recover_ns = $&recover_ns"
.endc

.end
