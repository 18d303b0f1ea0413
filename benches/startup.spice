Anorad bias start-up testbench
* ----------------------------------------------------------------------------
* startup.spice    Bias start-up, restart and supply sensitivity
* ----------------------------------------------------------------------------

.include ../cells/bias.spice

* ============================================================================
* Supplies and references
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

* Copies 3 and 4 are powered for 20 us, switched off and powered again, off
* for 2 us and for 1 ms. Their references follow the supply, and no node is
* discharged in between, so each restart begins from the charge left on the
* bias's own nodes.
vsup3    vdda3   0       pwl(0 0 1u {vdd} 21u {vdd} 22u 0 24u 0 25u {vdd})
vrefp3   refp3   0       pwl(0 0 1u 1.1 21u 1.1 22u 0 24u 0 25u 1.1)
vrefn3   refn3   0       pwl(0 0 1u 0.5 21u 0.5 22u 0 24u 0 25u 0.5)
rrefp3   refp3   vrefp3  100
rrefn3   refn3   vrefn3  100

vsup4    vdda4   0       pwl(0 0 1u {vdd} 21u {vdd} 22u 0 1022u 0 1023u {vdd})
vrefp4   refp4   0       pwl(0 0 1u 1.1 21u 1.1 22u 0 1022u 0 1023u 1.1)
vrefn4   refn4   0       pwl(0 0 1u 0.5 21u 0.5 22u 0 1022u 0 1023u 0.5)
rrefp4   refp4   vrefp4  100
rrefn4   refn4   vrefn4  100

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

xbias3   vrefp3  vrefn3  vcm3    vcmi3   ibp3    ibn3    fast3   vdda3   vssa    bias
rfast3   fast3   vssa    10k
xloadp3  ibp3    ibp3    vdda3   vdda3   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn3  ibn3    ibn3    nsense3 vssa    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense3  nsense3 vssa    0

xbias4   vrefp4  vrefn4  vcm4    vcmi4   ibp4    ibn4    fast4   vdda4   vssa    bias
rfast4   fast4   vssa    10k
xloadp4  ibp4    ibp4    vdda4   vdda4   sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn4  ibn4    ibn4    nsense4 vssa    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense4  nsense4 vssa    0

* ============================================================================
* Analyses
* ============================================================================

.control
set num_threads=1

* Trapezoidal integration let the running core's current drift by 3 % over
* 300 us at ff_cold, most of the 5 % band; gear holds it at its operating
* point. linearize puts the band's last crossing on a 10 ns grid, so the
* 100 ns step limit, which the 1 ms off time needs, does not set the time.
option method=gear reltol=1e-4
save i(vsense1) i(vsense2) i(vsense3) i(vsense4) xbias3.ystart xbias4.ystart

* ramps and restarts
tran 10n 1060u 0 100n
linearize
let npoint = length(time)
let tend   = time[npoint - 1]
let iref1  = i(vsense1)
let iref2  = i(vsense2)
let iref3  = i(vsense3)
let iref4  = i(vsense4)
let final1 = iref1[npoint - 1]
let final2 = iref2[npoint - 1]
let final3 = iref3[npoint - 1]
let final4 = iref4[npoint - 1]

* last sample outside the 5 % band, counted from the end of each last ramp
let last1   = vecmax((abs(iref1 - final1) gt 0.05 * abs(final1)) * time)
let last2   = vecmax((abs(iref2 - final2) gt 0.05 * abs(final2)) * time)
let last3   = vecmax((abs(iref3 - final3) gt 0.05 * abs(final3)) * time)
let last4   = vecmax((abs(iref4 - final4) gt 0.05 * abs(final4)) * time)
let settle1 = (last1 - 1e-6) * (last1 gt 1e-6)
let settle2 = (last2 - 100e-6) * (last2 gt 100e-6)
let settle3 = (last3 - 25e-6) * (last3 gt 25e-6)
let settle4 = (last4 - 1023e-6) * (last4 gt 1023e-6)

let time_us = 1e6 * settle1
if settle2 gt settle1
  let time_us = 1e6 * settle2
end
let restart_time_us = 1e6 * settle3
if settle4 gt settle3
  let restart_time_us = 1e6 * settle4
end
if restart_time_us gt time_us
  let time_us = restart_time_us
end

let iref_ua = 1e6 * final2
if final1 lt final2
  let iref_ua = 1e6 * final1
end
let restart_iref_ua = 1e6 * final3
if final4 lt final3
  let restart_iref_ua = 1e6 * final4
end
if restart_iref_ua lt iref_ua
  let iref_ua = restart_iref_ua
end

* A dead core, or one still moving 20 us before the end, gives no time.
let alive = (final1 gt 1e-7) * (final2 gt 1e-7) * (final3 gt 1e-7) * (final4 gt 1e-7)
let still = (last1 lt tend - 20e-6) * (last2 lt tend - 20e-6) * (last3 lt tend - 20e-6) * (last4 lt tend - 20e-6)
if alive * still gt 0.5
  echo "time_us = $&time_us"
  echo "restart_time_us = $&restart_time_us"
end
if npoint gt 1
  echo "iref_ua = $&iref_ua"
  echo "restart_iref_ua = $&restart_iref_ua"
end

* start-up node as each supply returns, on the 10 ns grid
let ystart3 = xbias3.ystart
let ystart4 = xbias4.ystart
let dt      = time[1] - time[0]
let kback3  = floor(25e-6 / dt + 0.5)
let kback4  = floor(1023e-6 / dt + 0.5)
if kback4 lt npoint
  let ystart_2us_v = ystart3[kback3]
  let ystart_1ms_v = ystart4[kback4]
  echo "ystart_2us_v = $&ystart_2us_v"
  echo "ystart_1ms_v = $&ystart_1ms_v"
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
