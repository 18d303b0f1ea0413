* ----------------------------------------------------------------------------
* bias.spice    Beta-multiplier bias, start-up, vcm and vcmi
* ----------------------------------------------------------------------------

.subckt bias vrefp vrefn vcm vcmi ibp ibn fast vdda vssa

* ============================================================================
* Beta-multiplier core
* ============================================================================

* nmos units, long for low DIBL, near weak inversion at 2.5 uA
xmn1     ngate   ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2a    ndrain  ngate   nsource vssa   sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2b    ndrain  ngate   nsource vssa   sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2c    ndrain  ngate   nsource vssa   sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn2d    ndrain  ngate   nsource vssa   sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58

* xmnc2 holds the drain of xmn2 near 0.25 V. Without it, DIBL in xmn2 set
* the supply sensitivity to about 8 %/V.
xmnc2    pgate   ncas    ndrain  vssa   sky130_fd_pr__nfet_01v8 w=8  l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos units, wide for 1.2 V Vsg at ss_cold, long for output resistance
xmp1     ncas    pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2     pgate   pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cascode gate 0.2 V above ngate
xrcas    ncas    ngate   vssa           sky130_fd_pr__res_high_po w=0.35 l=80

* sets 2.5 uA per branch, 5.0 uA at ibn at tt
xrcore   nsource vssa    vssa           sky130_fd_pr__res_high_po w=0.69 l=56

* ============================================================================
* Start-up
* ============================================================================

* xcstart holds ystart low through the supply ramp, so xmsinj feeds ngate
* until xmsdet, a copy of the core's pmos, pulls ystart up. xmspd sinks 1.9
* to 7.0 uA over the corners, so a dead core finds ystart low whatever charge
* a power cycle left on it, and xmsdet, with six core units' W/L, holds
* ystart within 25 mV of vdda while the core runs.
xmsdet   ystart  pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=48   l=1  ad=13.92  as=13.92  pd=96.58 ps=96.58

* 0.42/16, because the kit bins 0.42/19 and longer with a negative Pclm at ss
xmspd    ystart  vdda    vssa    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* injection outlasts the core's first conduction, so the core overshoots and
* settles to 0.01 % within 5 us of a 0.5 us supply ramp
xmsinj   ngate   ystart  vdda    vdda   sky130_fd_pr__pfet_01v8 w=4    l=1  ad=1.16   as=1.16   pd=8.58  ps=8.58
xcstart  ystart  vssa                   sky130_fd_pr__cap_mim_m3_1 w=15   l=15

* ============================================================================
* Output mirrors
* ============================================================================

* fast complement, minimum size
xmpinv   fastb   fast    vdda    vdda   sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xmninv   fastb   fast    vssa    vssa   sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ibn legs, core pmos units: two for 10-bit mode, four more switched in for
* fast mode, which triples the OTA's currents; with only doubled currents the
* drawn stage's wiring left fast mode at 0.93 % of settling error against
* 0.2 % (design failures note)
xmpo1    pleg    pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo2    pleg    pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo3    pfleg   pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo4    pfleg   pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo5    pfleg   pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpo6    pfleg   pgate   vdda    vdda   sky130_fd_pr__pfet_01v8 w=32 l=4   ad=9.28 as=9.28 pd=64.58 ps=64.58

* ibn switches, a few mV at 10 uA, the 10-bit one tied on to match at
* the same current density
xmpsw1   ibn     vssa    pleg    vdda   sky130_fd_pr__pfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmpsw2   ibn     fastb   pfleg   vdda   sky130_fd_pr__pfet_01v8 w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ibp legs, core nmos units
xmno1    nleg    ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmno2    nleg    ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmno3    nfleg   ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmno4    nfleg   ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmno5    nfleg   ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58
xmno6    nfleg   ngate   vssa    vssa   sky130_fd_pr__nfet_01v8 w=4  l=4   ad=1.16 as=1.16 pd=8.58  ps=8.58

* ibp cascodes, current density of xmnc2, the fast one twice as wide
xmnco1   nsw     ncas    nleg    vssa   sky130_fd_pr__nfet_01v8 w=16 l=1   ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnco2   nfsw    ncas    nfleg   vssa   sky130_fd_pr__nfet_01v8 w=32 l=1   ad=9.28 as=9.28 pd=64.58 ps=64.58

* ibp switches, the 10-bit one tied on to match at the same density
xmnsw1   ibp     vdda    nsw     vssa   sky130_fd_pr__nfet_01v8 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmnsw2   ibp     fast    nfsw    vssa   sky130_fd_pr__nfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ============================================================================
* vcm and vcmi
* ============================================================================

* vcm divider, 50 kOhm each for 6 uA, and 2.1 pF
xrcm1    vrefp   vcm     vssa           sky130_fd_pr__res_high_po w=0.69 l=100
xrcm2    vcm     vrefn   vssa           sky130_fd_pr__res_high_po w=0.69 l=100
xccm     vcm     vssa                   sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* vcmi is four fifths of vrefn rather than a device voltage, because no
* threshold holds 0.35 to 0.45 V over the corners. The five 10 kOhm units
* add about 10 uA to the vrefn pin and give an 8 kOhm source.
xrci1    vrefn   vcmi    vssa           sky130_fd_pr__res_high_po w=0.69 l=20
xrci2    vcmi    vci1    vssa           sky130_fd_pr__res_high_po w=0.69 l=20
xrci3    vci1    vci2    vssa           sky130_fd_pr__res_high_po w=0.69 l=20
xrci4    vci2    vci3    vssa           sky130_fd_pr__res_high_po w=0.69 l=20
xrci5    vci3    vssa    vssa           sky130_fd_pr__res_high_po w=0.69 l=20

* vcmi decoupling, 4.2 pF
xccmi1   vcmi    vssa                   sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xccmi2   vcmi    vssa                   sky130_fd_pr__cap_mim_m3_1 w=34 l=34

.ends bias
