Anorad switch bench
* ----------------------------------------------------------------------------
* switch.spice    On-resistance and gate drive of the signal switches
* ----------------------------------------------------------------------------

.include ../cells/tgate.spice

* ----------------------------------------------------------------------------
* Supply and control
* ----------------------------------------------------------------------------

vdd    vdda  0  {vdd}
vss    vssa  0  0

* on rises near 7 ns and falls near 42 ns
vclk   clk   0  pulse(0 {vdd} 5n 2n 2n 35n 100n)
rclk   clk   clkr  50
xctl   clkr  vssa vssa vdda vdda ctl_b sky130_fd_sc_hd__inv_4

* local switch driver
.subckt driver ctl_b on on_b vdda vssa
xon    ctl_b vssa vssa vdda vdda on   sky130_fd_sc_hd__inv_2
xonb   on    vssa vssa vdda vdda on_b sky130_fd_sc_hd__inv_2
.ends driver

* Test current out of b, +5 uA from 20 ns and -5 uA from 30 ns
.param itest = 5u

* ----------------------------------------------------------------------------
* Low-Vt transmission gates, swept from the control section
* ----------------------------------------------------------------------------

va4    a4    0  0.45
xd4    ctl_b on4 onb4 vdda vssa driver
xb4    a4    b4 on4 onb4 vdda vssa tgate w=4
cl4    b4    0  100f
ib4    b4    0  pwl(0 0 20n 0 21n {itest} 30n {itest} 31n {-itest})

va2    a2    0  0.45
xd2    ctl_b on2 onb2 vdda vssa driver
xb2    a2    b2 on2 onb2 vdda vssa tgate w=2
cl2    b2    0  100f
ib2    b2    0  pwl(0 0 20n 0 21n {itest} 30n {itest} 31n {-itest})

* ----------------------------------------------------------------------------
* DAC switches: NMOS at vrefn, low-Vt PMOS at vrefp
* ----------------------------------------------------------------------------

vlow   alow  0  0.5
xdlow  ctl_b onlow onblow vdda vssa driver
xlow   alow  onlow blow vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
cllow  blow  0  100f
ilow   blow  0  pwl(0 0 20n 0 21n {itest} 30n {itest} 31n {-itest})

vhigh  ahigh 0  1.1
xdhigh ctl_b onhigh onbhigh vdda vssa driver
xhigh  ahigh onbhigh bhigh vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
+      ad=4.64 as=4.64 pd=32.58 ps=32.58
clhigh bhigh 0  100f
ihigh  bhigh 0  pwl(0 0 20n 0 21n {itest} 30n {itest} 31n {-itest})

* ----------------------------------------------------------------------------
* Top-plate switch at vcmi
* ----------------------------------------------------------------------------

vtop   atop  0  0.4
xdtop  ctl_b ontop onbtop vdda vssa driver
xtop   atop  ontop btop vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
cltop  btop  0  100f
itop   btop  0  pwl(0 0 20n 0 21n {itest} 30n {itest} 31n {-itest})

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vdda on4 on2 a4 b4 a2 b2 alow blow ahigh bhigh atop btop

* Ron is taken between the two test currents, so offsets from leakage and
* charge injection drop out. Each measure starts from a sentinel that a
* failed measure leaves in place and that reads as a failing figure.
let vsweep    = vector(8)*0.1 + 0.45
let ron_w4    = 0
let ron_w2    = 0
let ron_dac_n = 0
let ron_dac_p = 0
let ron_top   = 0
let k         = 0

while const.k < length(const.vsweep)
  alter va4 dc = const.vsweep[const.k]
  alter va2 dc = const.vsweep[const.k]
  tran 20p 50n

  * on-resistance
  let drop4 = v(a4) - v(b4)
  let drop2 = v(a2) - v(b2)
  let pos4  = 1e9
  let neg4  = -1e9
  let pos2  = 1e9
  let neg2  = -1e9
  meas tran pos4  find drop4 at=29.5n
  meas tran neg4  find drop4 at=39.5n
  meas tran pos2  find drop2 at=29.5n
  meas tran neg2  find drop2 at=39.5n
  let ron4 = (pos4 - neg4)/(2*5u)
  let ron2 = (pos2 - neg2)/(2*5u)
  let const.ron_w4  = max(const.ron_w4, ron4)
  let const.ron_w2  = max(const.ron_w2, ron2)

  let vnow = const.vsweep[const.k]
  echo "point  v(a) $&vnow  ron_w4 $&ron4  ron_w2 $&ron2"

  * fixed-level switches, taken from the first run only
  if const.k = 0
    let droplow  = v(alow) - v(blow)
    let drophigh = v(ahigh) - v(bhigh)
    let droptop  = v(atop) - v(btop)
    let poslow   = 1e9
    let neglow   = -1e9
    let poshigh  = 1e9
    let neghigh  = -1e9
    let postop   = 1e9
    let negtop   = -1e9
    meas tran poslow  find droplow  at=29.5n
    meas tran neglow  find droplow  at=39.5n
    meas tran poshigh find drophigh at=29.5n
    meas tran neghigh find drophigh at=39.5n
    meas tran postop  find droptop  at=29.5n
    meas tran negtop  find droptop  at=39.5n
    let ronlow  = (poslow - neglow)/(2*5u)
    let ronhigh = (poshigh - neghigh)/(2*5u)
    let const.ron_dac_n = ronlow
    let const.ron_dac_p = ronhigh
    let const.ron_top   = (postop - negtop)/(2*5u)
    echo "point  dac  ron at vrefn $&ronlow  ron at vrefp $&ronhigh"
  end

  destroy
  let const.k = const.k + 1
end

* ----------------------------------------------------------------------------
* Report
* ----------------------------------------------------------------------------

setplot const
echo
echo "ron_tgate_w4_ohm = $&ron_w4"
echo "ron_tgate_w2_ohm = $&ron_w2"
echo "ron_dac_n_ohm = $&ron_dac_n"
echo "ron_dac_p_ohm = $&ron_dac_p"
echo "ron_top_ohm = $&ron_top"
.endc

.end
