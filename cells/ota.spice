* ----------------------------------------------------------------------------
* ota.spice    Folded-cascode OTA with switched-capacitor CMFB
* ----------------------------------------------------------------------------

.subckt ota inp inn outp outn vcm ibp ibn cmref cmref_b cmout cmout_b vdda vssa

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* Every device but the input pair is 1.5 times the width that set its
* current density with doubled currents in fast mode, so tripled currents
* keep those densities and the fast-mode swing, and 10-bit mode runs at two
* thirds of them.

* reference diodes, every mirror uses the same finger width
xmbp   ibp   ibp     vdda  vdda sky130_fd_pr__pfet_01v8      w=5.4    l=1          ad=1.566   as=1.566   pd=11.38  ps=11.38
xmbn   ibn   ibn     vssa  vssa sky130_fd_pr__nfet_01v8      w=6      l=2          ad=1.74    as=1.74    pd=12.58  ps=12.58

* vcasn self-cascode, I_ref/2, sets the folding nodes near 0.25 V; at
* 0.42/2 the bottom device held them at 0.41 V in fast mode at ss_hot and
* left the low output's cascode in triode at -0.62 V
xmbcn  vcasn ibp     vdda  vdda sky130_fd_pr__pfet_01v8      w=6      l=2          ad=1.74    as=1.74    pd=12.58  ps=12.58
xmcn1  vcasn vcasn   ncs   vssa sky130_fd_pr__nfet_01v8      w=2.25   l=1          ad=0.6525  as=0.6525  pd=5.08   ps=5.08
xmcn2  ncs   vcasn   vssa  vssa sky130_fd_pr__nfet_01v8      w=1.26   l=2          ad=0.3654  as=0.3654  pd=3.1    ps=3.1

* The bottom device of the vcasp stack is regular Vt on purpose, because a
* low-Vt one lets the PMOS cascodes drop into triode at ss_hot.
xmbcp  vcasp ibn     vssa  vssa sky130_fd_pr__nfet_01v8      w=1.5    l=2          ad=0.435   as=0.435   pd=3.58   ps=3.58
xmcp1  vcasp vcasp   pcs   vdda sky130_fd_pr__pfet_01v8_lvt  w=1.5    l=1          ad=0.435   as=0.435   pd=3.58   ps=3.58
xmcp2  pcs   vcasp   vdda  vdda sky130_fd_pr__pfet_01v8      w=4.5    l=1          ad=1.305   as=1.305   pd=9.58   ps=9.58

* vbref replica, I_ref/2 at the density of the CMFB sources at balance.
* The switched-capacitor loop holds cmctl - vcm at vbref - vcm, so any
* difference between the two densities moves the output common mode.
xmbr   vbref ibn     vssa  vssa sky130_fd_pr__nfet_01v8      w=3      l=2          ad=0.87    as=0.87    pd=6.58   ps=6.58
xmref  vbref vbref   vdda  vdda sky130_fd_pr__pfet_01v8      w=5.4    l=1          ad=1.566   as=1.566   pd=11.38  ps=11.38

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* tail 8 I_ref, 0.5 V across it at ss_cold (40 uA at tt, 120 uA in fast
* mode)
xmtail tail  ibp     vdda  vdda sky130_fd_pr__pfet_01v8      w=43.2   l=1    nf=8  ad=12.525  as=12.525  pd=86.98  ps=86.98

* low-Vt pair at vcmi, gm/Id about 17 at ss_cold, Cgs 0.1 pF
xminp  foldp inp     tail  tail sky130_fd_pr__pfet_01v8_lvt  w=40     l=0.5        ad=11.6    as=11.6    pd=80.58  ps=80.58
xminn  foldn inn     tail  tail sky130_fd_pr__pfet_01v8_lvt  w=40     l=0.5        ad=11.6    as=11.6    pd=80.58  ps=80.58

* ----------------------------------------------------------------------------
* Folding branches
* ----------------------------------------------------------------------------

* sinks 7 I_ref, L = 2 for output resistance
xmsnkp foldp ibn     vssa  vssa sky130_fd_pr__nfet_01v8      w=42     l=2    nf=7  ad=12.18   as=12.18   pd=84.58  ps=84.58
xmsnkn foldn ibn     vssa  vssa sky130_fd_pr__nfet_01v8      w=42     l=2    nf=7  ad=12.18   as=12.18   pd=84.58  ps=84.58

* NMOS cascodes, folding pole above 10 fc
xmncp  outp  vcasn   foldp vssa sky130_fd_pr__nfet_01v8      w=30     l=1          ad=8.7     as=8.7     pd=60.58  ps=60.58
xmncn  outn  vcasn   foldn vssa sky130_fd_pr__nfet_01v8      w=30     l=1          ad=8.7     as=8.7     pd=60.58  ps=60.58

* PMOS cascodes, wide and low Vt for 1.11 V output at ss_hot
xmpcp  outp  vcasp   topp  vdda sky130_fd_pr__pfet_01v8_lvt  w=54     l=1          ad=15.66   as=15.66   pd=108.58 ps=108.58
xmpcn  outn  vcasp   topn  vdda sky130_fd_pr__pfet_01v8_lvt  w=54     l=1          ad=15.66   as=15.66   pd=108.58 ps=108.58

* fixed sources 1 I_ref
xmtopp topp  ibp     vdda  vdda sky130_fd_pr__pfet_01v8      w=5.4    l=1          ad=1.566   as=1.566   pd=11.38  ps=11.38
xmtopn topn  ibp     vdda  vdda sky130_fd_pr__pfet_01v8      w=5.4    l=1          ad=1.566   as=1.566   pd=11.38  ps=11.38

* CMFB-controlled sources, 2 I_ref at balance (sink 7, half tail 4, fixed
* 1). They carry most of the top current, so a few percent of error in the
* sinks moves their gate, and so the output common mode, only a little.
xmcmp  topp  cmctl   vdda  vdda sky130_fd_pr__pfet_01v8      w=21.6   l=1    nf=4  ad=6.27    as=6.27    pd=43.78  ps=43.78
xmcmn  topn  cmctl   vdda  vdda sky130_fd_pr__pfet_01v8      w=21.6   l=1    nf=4  ad=6.27    as=6.27    pd=43.78  ps=43.78

* ----------------------------------------------------------------------------
* Output load
* ----------------------------------------------------------------------------


* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------

* sense capacitors, 10 units per side, so cmctl follows the output common
* mode at about 45 % against the CMFB gates
xccp1  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp2  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp3  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp4  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp5  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp6  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp7  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp8  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp9  outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccp10 outp cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn1  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn2  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn3  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn4  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn5  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn6  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn7  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn8  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn9  outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xccn10 outn cmctl sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* refresh capacitors, 5 units per side: a common-mode error left by a
* power-up or an overload shrinks by about a sixth in every cycle
xcsp1   csp  crp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsp2   csp  crp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsp3   csp  crp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsp4   csp  crp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsp5   csp  crp   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsn1   csn  crn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsn2   csn  crn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsn3   csn  crn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsn4   csn  crn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsn5   csn  crn   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Output-side gates sit near 0.8 V, where both low-Vt devices are at threshold
* at ss_cold. They are left weak on purpose, because each refresh only has to
* move a fraction of the error and the loop converges over several cycles.
xsop_n outp  cmout   csp   vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15       ad=0.29    as=0.29    pd=2.58   ps=2.58
xsop_p outp  cmout_b csp   vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29    as=0.29    pd=2.58   ps=2.58
xsrp_n vcm   cmref   csp   vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15       ad=0.29    as=0.29    pd=2.58   ps=2.58
xsrp_p vcm   cmref_b csp   vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29    as=0.29    pd=2.58   ps=2.58
xson_n outn  cmout   csn   vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15       ad=0.29    as=0.29    pd=2.58   ps=2.58
xson_p outn  cmout_b csn   vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29    as=0.29    pd=2.58   ps=2.58
xsrn_n vcm   cmref   csn   vssa sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15       ad=0.29    as=0.29    pd=2.58   ps=2.58
xsrn_p vcm   cmref_b csn   vdda sky130_fd_pr__pfet_01v8_lvt w=1     l=0.35       ad=0.29    as=0.29    pd=2.58   ps=2.58

* control-side gates, cmctl and vbref sit near 0.37 V at ss_cold
xscp_n cmctl cmout   crp   vssa sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xscp_p cmctl cmout_b crp   vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsbp_n vbref cmref   crp   vssa sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsbp_p vbref cmref_b crp   vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xscn_n cmctl cmout   crn   vssa sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xscn_p cmctl cmout_b crn   vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsbn_n vbref cmref   crn   vssa sky130_fd_pr__nfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xsbn_p vbref cmref_b crn   vdda sky130_fd_pr__pfet_01v8     w=0.42  l=0.15       ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends ota
