Anorad bias start-up testbench
* ----------------------------------------------------------------------------
* startup.spice    Bias start-up time and supply sensitivity
* ----------------------------------------------------------------------------

.include ../cells/bias.spice

* ============================================================================
* Supplies and reference
* ============================================================================

* copy 1 ramps in 1 us, copy 2 in 100 us
vsup1    vdda1   0       pwl(0 0 1u {vdd})
vsup2    vdda2   0       pwl(0 0 100u {vdd})
vss      vssa    0       0

vrefp    refp    0       1.1
vrefn    refn    0       0.5
rrefp1   refp    vrefp1  100
rrefn1   refn    vrefn1  100
rrefp2   refp    vrefp2  100
rrefn2   refn    vrefn2  100

* ============================================================================
* Bias copies with OTA diode loads
* ============================================================================

xbias1   vrefp1  vrefn1  vcm1    vcmi1   ibp1    ibn1    fast1   vdda1   vssa    bias
rfast1   fast1   vssa    10k
xloadp1  ibp1    ibp1    vdda1   vdda1   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn1  ibn1    ibn1    nsense1 vssa    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense1  nsense1 vssa    0

xbias2   vrefp2  vrefn2  vcm2    vcmi2   ibp2    ibn2    fast2   vdda2   vssa    bias
rfast2   fast2   vssa    10k
xloadp2  ibp2    ibp2    vdda2   vdda2   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn2  ibn2    ibn2    nsense2 vssa    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense2  nsense2 vssa    0

* ============================================================================
* Analyses
* ============================================================================

.control
set num_threads=1
save i(vsense1) i(vsense2)

* ramps
tran 10n 140u 0 20n
let npoint = length(time)
let tend   = time[npoint - 1]
let iref1  = i(vsense1)
let iref2  = i(vsense2)
let final1 = iref1[npoint - 1]
let final2 = iref2[npoint - 1]

* last sample outside the 5 % band, counted from the end of each ramp
let last1   = vecmax((abs(iref1 - final1) gt 0.05 * abs(final1)) * time)
let last2   = vecmax((abs(iref2 - final2) gt 0.05 * abs(final2)) * time)
let settle1 = (last1 - 1e-6) * (last1 gt 1e-6)
let settle2 = (last2 - 100e-6) * (last2 gt 100e-6)
let time_us = 1e6 * settle1
if settle2 gt settle1
  let time_us = 1e6 * settle2
end
let iref_ua = 1e6 * final2

* A dead core, or one still moving 20 us before the end, gives no time.
if final1 gt 1e-7
  if final2 gt 1e-7
    if last1 lt tend - 20e-6
      if last2 lt tend - 20e-6
        echo "time_us = $&time_us"
      end
    end
  end
end
if npoint gt 1
  echo "iref_ua = $&iref_ua"
end

* supply sweep
dc vsup2 1.5 1.98 0.02
let isweep = i(vsense2)
let nsweep = length(isweep)
if nsweep gt 1
  let iref_1v50_ua = 1e6 * isweep[0]
  let iref_1v98_ua = 1e6 * isweep[nsweep - 1]
  echo "iref_1v50_ua = $&iref_1v50_ua"
  echo "iref_1v98_ua = $&iref_1v98_ua"
  if iref_1v50_ua gt 0.1
    let supply_sens_pct_per_v = 100 * (iref_1v98_ua - iref_1v50_ua) / (0.48 * 0.5 * (iref_1v98_ua + iref_1v50_ua))
    echo "supply_sens_pct_per_v = $&supply_sens_pct_per_v"
  end
end
.endc

.end
