Anorad OTA unit bench, open-loop gain and loop gain
* ----------------------------------------------------------------------------
* ota_ac.spice    Open-loop gain, loop gain and CMFB margin
* ----------------------------------------------------------------------------

.include ../../cells/ota.spice

* ----------------------------------------------------------------------------
* Supplies, phases and references
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vssa vssa 0 0
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
rdivp vrefp vcm 50k
rdivn vcm vrefn 50k
cdiv  vcm 0 2p
vcmi  vcmi 0 0.4
vdac  vdac 0 0.8

* CMFB held in its output phase, refresh capacitors across the sense capacitors
vcmr  cmref   0 0
vcmrb cmref_b 0 {vdd}
vcmo  cmout   0 {vdd}
vcmob cmout_b 0 0

* target differential output of the open-loop instance
vdo vdo 0 0

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* I_ref sources stand in for the bias block, each with 100 MOhm in parallel
* for a finite output resistance. The control section steps their value.
iibp_o ibp_o 0 5u
ribp_o ibp_o 0 100meg
iibn_o vdda ibn_o 5u
ribn_o vdda ibn_o 100meg
iibp_r ibp_r 0 5u
ribp_r ibp_r 0 100meg
iibn_r vdda ibn_r 5u
ribn_r vdda ibn_r 100meg
iibp_t ibp_t 0 5u
ribp_t ibp_t 0 100meg
iibn_t vdda ibn_t 5u
ribn_t vdda ibn_t 100meg

* ----------------------------------------------------------------------------
* Open loop
* ----------------------------------------------------------------------------

xol ginp_o ginn_o outp_o outn_o vcm ibp_o ibn_o cmref cmref_b cmout cmout_b vdda vssa ota

vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp ginp_o 1
cacn acn ginn_o 1

* load seen in the residue cycle, with the feedback set taken to vcmi
rsmpp_o outp_o smpp_o 500
rsmpn_o outn_o smpn_o 500
xcsp_o smpp_o vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
xcsn_o smpn_o vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
xcfp_o outp_o vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=46
xcfn_o outn_o vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=46
ccmp_outp_o outp_o 0 10f
ccmp_outn_o outn_o 0 10f
cw_outp_o   outp_o 0 50f
cw_outn_o   outn_o 0 50f

* DC servos through 1e12 H chokes, open at every frequency of interest
bdcp_o sdcp_o 0 v = 0.4 + 0.5*(v(outp_o) - v(outn_o) - v(vdo))
bdcn_o sdcn_o 0 v = 0.4 - 0.5*(v(outp_o) - v(outn_o) - v(vdo))
ldcp_o sdcp_o ginp_o 1e12
ldcn_o sdcn_o ginn_o 1e12
bcms_o scms_o 0 v = min(max(0.5 + 1000*(0.5*(v(outp_o) + v(outn_o)) - v(vcm)), 0), 1.5)
lcms_o scms_o xol.cmctl 1e12

* ----------------------------------------------------------------------------
* Residue configuration: C2 + C3 in feedback, C1 to the DAC
* ----------------------------------------------------------------------------

xres ginp_r ginn_r outp_r outn_r vcm ibp_r ibn_r cmref cmref_b cmout cmout_b vdda vssa ota

* loop broken between summing node and gate, voltage and current injection
vinjp_r sump_r ginp_r dc 0 ac 0
vinjn_r ginn_r sumn_r dc 0 ac 0
iinjp_r 0 sump_r dc 0 ac 0
iinjn_r sumn_r 0 dc 0 ac 0

xc1p_r vdac   sump_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=43
xc1n_r vdac   sumn_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=43
xcfp_r outp_r sump_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=46
xcfn_r outn_r sumn_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=46
cw_sump_r sump_r 0 20f
cw_sumn_r sumn_r 0 20f

rsmpp_r outp_r smpp_r 500
rsmpn_r outn_r smpn_r 500
xcsp_r smpp_r vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
xcsn_r smpn_r vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
ccmp_outp_r outp_r 0 10f
ccmp_outn_r outn_r 0 10f
cw_outp_r   outp_r 0 50f
cw_outn_r   outn_r 0 50f

bdcp_r sdcp_r 0 v = 0.4 + 0.5*(v(outp_r) - v(outn_r))
bdcn_r sdcn_r 0 v = 0.4 - 0.5*(v(outp_r) - v(outn_r))
ldcp_r sdcp_r sump_r 1e12
ldcn_r sdcn_r sumn_r 1e12
bcms_r scms_r 0 v = min(max(0.5 + 1000*(0.5*(v(outp_r) + v(outn_r)) - v(vcm)), 0), 1.5)
lcms_r scms_r xres.cmctl 1e12

* common-mode test current, and a switchable AC short on the control node
icmp_r 0 outp_r dc 0 ac 0
icmn_r 0 outn_r dc 0 ac 0
cbrk_r xres.cmctl brk_r 1
rbrk_r brk_r 0 1e15

* ----------------------------------------------------------------------------
* Transfer configuration: C1, C2 and C3 all in feedback
* ----------------------------------------------------------------------------

xtrn ginp_t ginn_t outp_t outn_t vcm ibp_t ibn_t cmref cmref_b cmout cmout_b vdda vssa ota

vinjp_t sump_t ginp_t dc 0 ac 0
vinjn_t ginn_t sumn_t dc 0 ac 0
iinjp_t 0 sump_t dc 0 ac 0
iinjn_t sumn_t 0 dc 0 ac 0

xcfp_t outp_t sump_t sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=89
xcfn_t outn_t sumn_t sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=89
cw_sump_t sump_t 0 20f
cw_sumn_t sumn_t 0 20f

rsmpp_t outp_t smpp_t 500
rsmpn_t outn_t smpn_t 500
xcsp_t smpp_t vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
xcsn_t smpn_t vcmi sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=86
ccmp_outp_t outp_t 0 10f
ccmp_outn_t outn_t 0 10f
cw_outp_t   outp_t 0 50f
cw_outn_t   outn_t 0 50f

bdcp_t sdcp_t 0 v = 0.4 + 0.5*(v(outp_t) - v(outn_t))
bdcn_t sdcn_t 0 v = 0.4 - 0.5*(v(outp_t) - v(outn_t))
ldcp_t sdcp_t sump_t 1e12
ldcn_t sdcn_t sumn_t 1e12
bcms_t scms_t 0 v = min(max(0.5 + 1000*(0.5*(v(outp_t) + v(outn_t)) - v(vcm)), 0), 1.5)
lcms_t scms_t xtrn.cmctl 1e12

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1

* accumulators live in shell variables, because every plot is destroyed per step
set pm_10b = 1000
set pm_fast = 1000
set pm_cm = 1000
set gain0_min = 1000
set gain62_min = 1000
set swing_err_max = 0

* The supply names the corner's bias level: 1.62 V takes the slow-corner
* I_ref (3.5 and 7 uA), 1.80 V the typical (5 and 10 uA), 1.98 V the fast
* corner (6.5 and 13 uA), 10-bit setting first.
op
let vsup = v(vdda)
if vsup < 1.7
  set irefs = ( 3.5e-6 7e-6 )
else
  if vsup < 1.9
    set irefs = ( 5e-6 10e-6 )
  else
    set irefs = ( 6.5e-6 13e-6 )
  end
end
destroy all

foreach iref $irefs
  alter iibp_o = $iref
  alter iibn_o = $iref
  alter iibp_r = $iref
  alter iibn_r = $iref
  alter iibp_t = $iref
  alter iibn_t = $iref

  * voltage injection
  alter @vinjp_r[acmag] = 1
  alter @vinjn_r[acmag] = 1
  alter @vinjp_t[acmag] = 1
  alter @vinjn_t[acmag] = 1
  ac dec 20 100 10g
  set plot_v = $curplot
  alter @vinjp_r[acmag] = 0
  alter @vinjn_r[acmag] = 0
  alter @vinjp_t[acmag] = 0
  alter @vinjn_t[acmag] = 0

  * open-loop gain and unity-gain frequency
  let aol_db = db(v(outp_o) - v(outn_o))
  let a0_db = -1000
  let ugf = -1
  meas ac a0_db find aol_db at=100
  meas ac ugf when aol_db=0
  set s_a0 = "$&a0_db"
  set s_ugf = "$&ugf"

  * current injection
  alter @iinjp_r[acmag] = 1
  alter @iinjn_r[acmag] = 1
  alter @iinjp_t[acmag] = 1
  alter @iinjn_t[acmag] = 1
  ac dec 20 100 10g
  alter @iinjp_r[acmag] = 0
  alter @iinjn_r[acmag] = 0
  alter @iinjp_t[acmag] = 0
  alter @iinjn_t[acmag] = 0

  * Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv_r = -({$plot_v}.v(sump_r) - {$plot_v}.v(sumn_r))/({$plot_v}.v(ginp_r) - {$plot_v}.v(ginn_r))
  let ti_r = (1 - i(vinjp_r))/i(vinjp_r)
  let t_r  = (tv_r*ti_r - 1)/(tv_r + ti_r + 2)
  let tv_t = -({$plot_v}.v(sump_t) - {$plot_v}.v(sumn_t))/({$plot_v}.v(ginp_t) - {$plot_v}.v(ginn_t))
  let ti_t = (1 - i(vinjp_t))/i(vinjp_t)
  let t_t  = (tv_t*ti_t - 1)/(tv_t + ti_t + 2)
  let tr_db = db(t_r)
  let tt_db = db(t_t)
  let tr_ph = 180/pi*cph(t_r)
  let tt_ph = 180/pi*cph(t_t)
  let fc_r = -1
  let fc_t = -1
  let ph_r = -1000
  let ph_t = -1000
  let t0_r = -1000
  meas ac fc_r when tr_db=0
  meas ac fc_t when tt_db=0
  meas ac ph_r find tr_ph at=$&fc_r
  meas ac ph_t find tt_ph at=$&fc_t
  meas ac t0_r find tr_db at=100
  set s_fcr = "$&fc_r"
  set s_fct = "$&fc_t"
  set s_phr = "$&ph_r"
  set s_pht = "$&ph_t"
  set s_t0r = "$&t0_r"

  * common-mode loop from the output impedance, control node free and then shorted
  alter @icmp_r[acmag] = 1
  alter @icmn_r[acmag] = 1
  ac dec 20 100 10g
  set plot_c = $curplot
  alter rbrk_r = 1e-3
  ac dec 20 100 10g
  alter rbrk_r = 1e15
  alter @icmp_r[acmag] = 0
  alter @icmn_r[acmag] = 0
  let t_cm = (v(outp_r) + v(outn_r))/({$plot_c}.v(outp_r) + {$plot_c}.v(outn_r)) - 1
  let tcm_db = db(t_cm)
  let tcm_ph = 180/pi*cph(t_cm)
  let fc_cm = -1
  let ph_cm = -1000
  meas ac fc_cm when tcm_db=0
  meas ac ph_cm find tcm_ph at=$&fc_cm
  set s_fccm = "$&fc_cm"
  set s_phcm = "$&ph_cm"

  * open-loop gain at +-0.62 V differential output
  alter vdo = 0.62
  ac lin 1 100 100
  let a62p = db(v(outp_o) - v(outn_o))
  set s_a62p = "$&a62p"
  alter vdo = -0.62
  ac lin 1 100 100
  let a62n = db(v(outp_o) - v(outn_o))
  alter vdo = 0
  let a62 = $s_a62p
  if a62n < a62
    let a62 = a62n
  end
  let a0_db = $s_a0
  let ugf = $s_ugf
  let fc_r = $s_fcr
  let fc_t = $s_fct
  let fc_cm = $s_fccm
  let t0_r = $s_t0r
  let pmr = 180 + $s_phr
  let pmt = 180 + $s_pht
  let pmc = 180 + $s_phcm

  if (a0_db < -999) or (ugf < 0) or (fc_r < 0) or (fc_t < 0) or (fc_cm < 0) or (pmr < -819) or (pmt < -819) or (pmc < -819)
    echo "measure failed at iref $iref"
    quit 1
  end

  * closed-loop gain change out to the swing limit, feedback factor 0.41
  let swing_err = 100*abs(1/(0.41*10^(a62/20)) - 1/(0.41*10^(a0_db/20)))

  echo "iref $iref: a0 = $&a0_db dB, a62 = $&a62 dB, ugf = $&ugf, t0_res = $&t0_r dB"
  echo "  fc_res = $&fc_r pm_res = $&pmr, fc_trn = $&fc_t pm_trn = $&pmt, fc_cm = $&fc_cm pm_cm = $&pmc, swing_err = $&swing_err %"

  let fast = $iref gt 6.8e-6
  let pm_min = pmr
  if pmt < pm_min
    let pm_min = pmt
  end
  if fast
    if pm_min < $pm_fast
      set pm_fast = "$&pm_min"
    end
    if swing_err > $swing_err_max
      set swing_err_max = "$&swing_err"
    end
  else
    if pm_min < $pm_10b
      set pm_10b = "$&pm_min"
    end
  end
  if pmc < $pm_cm
    set pm_cm = "$&pmc"
  end
  if a0_db < $gain0_min
    set gain0_min = "$&a0_db"
  end
  if a62 < $gain62_min
    set gain62_min = "$&a62"
  end
  destroy all
end

echo "pm_10b_deg = $pm_10b"
echo "pm_fast_deg = $pm_fast"
echo "cm_pm_deg = $pm_cm"
echo "gain_db = $gain0_min"
echo "gain_swing_db = $gain62_min"
echo "swing_gain_err_pct = $swing_err_max"

* supply current of one OTA at the typical 10-bit I_ref, bias sources excluded
alter iibp_o = 5e-6
alter iibn_o = 5e-6
alter iibp_r = 5e-6
alter iibn_r = 5e-6
alter iibp_t = 5e-6
alter iibn_t = 5e-6
op
let idd = 1e6*(-i(vdda) - 3*5e-6)/3
echo "idd_ua = $&idd"
.endc
.end
