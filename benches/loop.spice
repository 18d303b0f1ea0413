Anorad loop bench: differential and common-mode loop gain of the stage
* ----------------------------------------------------------------------------
* loop.spice    Phase margins from tone injection in residue, transfer, clock 0
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------------
* The sampled plates have no DC operating point, so the loops are measured in
* a transient. Six clock cycles of the first word let the common mode
* settle, six more put the stage into the configuration under test through
* the real phases block, and the clock then stops low, which
* holds it. A current of known charge into the summing nodes gives the
* feedback capacitance (T is large at DC), then tones of current into the
* summing nodes give H, and T = H/(Hinf - H) with Hinf = k/(j w).
* Common-mode tones go into both outputs, where Hcm = Zcm/(1 + Tcm) and the
* load impedance Zcm is taken as a capacitance from the highest tone.
*
* config 0  residue: set A amplifies with D forced to 1, set B samples
* config 1  transfer: set A holds zero with all three capacitors in feedback
* config 2  clock 0: set B amplifies with D forced to 1, set A samples the
*           input, so nothing but set B loads the output
.param config  = 0
.param fastbit = 0
.param run     = 0
.param tcyc    = 250n
.param tw      = 1.7u
.param edge    = 0.5n
.param tstopck = {tw + 5.75*tcyc}
.param tset    = {tw + 6*tcyc + 1u}
.param qstep   = 10f

* input that leaves the output near zero: A amplifies it (config 0), or A
* amplifies it to 0.3 V for B to amplify to zero (config 2)
.param vin_dc  = {config = 2 ? 0.4605 : 0.3106}

* Differential tones, a quarter octave apart from 4.2 to 96 MHz: 3 settling
* and 3 measured periods each. Common-mode tones, a quarter octave apart
* from 2.8 to 64 MHz, then one at 96 MHz that gives the load capacitance: 2
* settling and 2 measured periods each. The bench prints each crossover,
* which must lie inside its set's range. The two sets run at
* the same time, the differential into the summing nodes and the common
* mode into the outputs, and each is read from its own output component.
.param ratio = 1.189207115
.param tdiff = {tset + 0.5u}
.param ndiff = 19
.param fd0 = {6meg/ratio**2}
.param tdiffend = {tdiff + 6/fd0*(1 - ratio**(-ndiff))/(1 - 1/ratio)}
.param tcm = {tdiff}
.param ncm = 19
.param gd0 = {4meg/ratio**2}
.param tcm96 = {tcm + 4/gd0*(1 - ratio**(-ncm))/(1 - 1/ratio)}
.param tcmend = {tcm96 + 4/96meg}
.param tend = {max(tdiffend, tcmend)}
* current amplitude per side, about 10 mV at the output near crossover
.param ia = 160n

* One run measures one configuration at one bias. The loop bench's command
* runs all six: configurations 0, 1 and 2 at the 10-bit bias (runs 0 to 2)
* and at the fast bias (runs 3 to 5).
vpar_run     par_run     0 {run}
vpar_config  par_config  0 {config}
vpar_fast    par_fast    0 {fastbit}
vpar_tw      par_tw      0 {tw}
vpar_tset    par_tset    0 {tset}
vpar_tdiff   par_tdiff   0 {tdiff}
vpar_tcm     par_tcm     0 {tcm}
vpar_tend    par_tend    0 {tend}

* ----------------------------------------------------------------------------
* Supplies, reference, input, clock
* ----------------------------------------------------------------------------
vdda     vdda_src 0 pwl(0 0 0.5u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vinp     vinp_src 0 {0.8 + vin_dc/2}
vinn     vinn_src 0 {0.8 - vin_dc/2}
rinp     vinp_src vinp 1k
rinn     vinn_src vinn 1k
vckraw   ckraw 0 pulse(0 {vdd} {tw - 6*tcyc} 2n 2n {tcyc/2 - 2n} {tcyc})
bck      clk_src 0 v = time < tstopck ? v(ckraw) : 0
rclk     clk_src clk 50

* While the clock runs, breakpoints every 0.25 ns over the first 3 ns after
* each clock edge, where the strobe, the decision and the word change, and
* every nanosecond from 6 to 19 ns after each rising edge, where the gap ends
* at every corner. Steps of 0.3 to 4 ns across either place let Newton land
* a latch in its other state (word, release and DAC latches; design failures
* note); the tolerance bench checks the figures against a run with tighter
* settings.
.subckt comb_cycle td=0
vcomb comb 0 pwl(0 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0
+ 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 19n 0
+ {tcyc/2} 0 {tcyc/2 + 0.25n} 0 {tcyc/2 + 0.5n} 0 {tcyc/2 + 0.75n} 0 {tcyc/2 + 1n} 0 {tcyc/2 + 1.25n} 0
+ {tcyc/2 + 1.5n} 0 {tcyc/2 + 1.75n} 0 {tcyc/2 + 2n} 0 {tcyc/2 + 2.25n} 0 {tcyc/2 + 2.5n} 0 {tcyc/2 + 2.75n} 0 {tcyc/2 + 3n} 0) td={td}
rcomb comb 0 1meg
.ends comb_cycle
xcomb0   comb_cycle td={tw - 6*tcyc}
xcomb1   comb_cycle td={tw - 5*tcyc}
xcomb2   comb_cycle td={tw - 4*tcyc}
xcomb3   comb_cycle td={tw - 3*tcyc}
xcomb4   comb_cycle td={tw - 2*tcyc}
xcomb5   comb_cycle td={tw - 1*tcyc}
xcomb6   comb_cycle td={tw + 0*tcyc}
xcomb7   comb_cycle td={tw + 1*tcyc}
xcomb8   comb_cycle td={tw + 2*tcyc}
xcomb9   comb_cycle td={tw + 3*tcyc}
xcomb10  comb_cycle td={tw + 4*tcyc}
xcomb11  comb_cycle td={tw + 5*tcyc}

* ----------------------------------------------------------------------------
* Word for cycles 0 to 5, then held
* ----------------------------------------------------------------------------
* The word of cycle c is on the pins from the falling edge before it.
.subckt word_bit out v0=0 v1=0 v2=0 v3=0 v4=0 v5=0 tw=1.7u tcyc=250n edge=0.5n
vbit src 0 pwl(0 {v0}
+ {tw + 0.5*tcyc} {v0} {tw + 0.5*tcyc + edge} {v1}
+ {tw + 1.5*tcyc} {v1} {tw + 1.5*tcyc + edge} {v2}
+ {tw + 2.5*tcyc} {v2} {tw + 2.5*tcyc + edge} {v3}
+ {tw + 3.5*tcyc} {v3} {tw + 3.5*tcyc + edge} {v4}
+ {tw + 4.5*tcyc} {v4} {tw + 4.5*tcyc + edge} {v5})
rbit src out 1k
.ends word_bit

.param is0  = {config = 0 ? vdd : 0}
.param is1  = {config = 1 ? vdd : 0}
.param is2  = {config = 2 ? vdd : 0}
.param odd  = {config = 2 ? 0 : vdd}
.param even = {config = 2 ? vdd : 0}

xwamp    w_amp     word_bit v0={even} v1={odd} v2={even} v3={odd} v4={even} v5={odd}
+        tw={tw} tcyc={tcyc} edge={edge}
xwin     w_in      word_bit v3={is2} v4={max(is0, is2)} v5={max(is0, is2)}
+        tw={tw} tcyc={tcyc} edge={edge}
xwzero   w_zero    word_bit v4={is1} v5={is1} tw={tw} tcyc={tcyc} edge={edge}
xwxfer   w_xfer    word_bit v5={is1} tw={tw} tcyc={tcyc} edge={edge}
xwfen    force_en  word_bit v4={is2} v5={max(is0, is2)} tw={tw} tcyc={tcyc} edge={edge}
xwfval   force_val word_bit v4={is2} v5={max(is0, is2)} tw={tw} tcyc={tcyc} edge={edge}
vfast    fast_src 0 {fastbit*vdd}
rwfast   fast_src fast_bias 1k

xdut     vinp vinn vrefp vrefn clk w_amp w_in w_zero w_xfer
+        force_en force_val fast_bias d vdda vssa anorad

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* A charge step, then one windowed tone source each, differential into the
* summing nodes and common mode into both outputs. Tone k of the
* differential set runs 6 periods of 4.2 MHz ratio^k from tk, tone k of the
* common-mode set 4 periods of 2.8 MHz ratio^k from ck (the last 96 MHz), and
* each current grows with frequency so that the output stays near 10 mV
* around crossover. The charge step is a PWL source, whose corners are
* breakpoints: a behavioural pulse lost 7 % of its charge between the time
* points of a 20 ns step limit and moved the differential margin 4.7 degrees.
.func win(t, a, b) {(t >= a) * (t < b)}
.func tone(t, a, f) {ia*f/6meg*sin(6.283185307*f*(t - a))}
.param t0  = {tdiff + 6/fd0*(1 - ratio**(-0))/(1 - 1/ratio)}
.param t1  = {tdiff + 6/fd0*(1 - ratio**(-1))/(1 - 1/ratio)}
.param t2  = {tdiff + 6/fd0*(1 - ratio**(-2))/(1 - 1/ratio)}
.param t3  = {tdiff + 6/fd0*(1 - ratio**(-3))/(1 - 1/ratio)}
.param t4  = {tdiff + 6/fd0*(1 - ratio**(-4))/(1 - 1/ratio)}
.param t5  = {tdiff + 6/fd0*(1 - ratio**(-5))/(1 - 1/ratio)}
.param t6  = {tdiff + 6/fd0*(1 - ratio**(-6))/(1 - 1/ratio)}
.param t7  = {tdiff + 6/fd0*(1 - ratio**(-7))/(1 - 1/ratio)}
.param t8  = {tdiff + 6/fd0*(1 - ratio**(-8))/(1 - 1/ratio)}
.param t9  = {tdiff + 6/fd0*(1 - ratio**(-9))/(1 - 1/ratio)}
.param t10 = {tdiff + 6/fd0*(1 - ratio**(-10))/(1 - 1/ratio)}
.param t11 = {tdiff + 6/fd0*(1 - ratio**(-11))/(1 - 1/ratio)}
.param t12 = {tdiff + 6/fd0*(1 - ratio**(-12))/(1 - 1/ratio)}
.param t13 = {tdiff + 6/fd0*(1 - ratio**(-13))/(1 - 1/ratio)}
.param t14 = {tdiff + 6/fd0*(1 - ratio**(-14))/(1 - 1/ratio)}
.param t15 = {tdiff + 6/fd0*(1 - ratio**(-15))/(1 - 1/ratio)}
.param t16 = {tdiff + 6/fd0*(1 - ratio**(-16))/(1 - 1/ratio)}
.param t17 = {tdiff + 6/fd0*(1 - ratio**(-17))/(1 - 1/ratio)}
.param t18 = {tdiff + 6/fd0*(1 - ratio**(-18))/(1 - 1/ratio)}
.param t19 = {tdiff + 6/fd0*(1 - ratio**(-19))/(1 - 1/ratio)}
.param f0  = {fd0*ratio**0}
.param f1  = {fd0*ratio**1}
.param f2  = {fd0*ratio**2}
.param f3  = {fd0*ratio**3}
.param f4  = {fd0*ratio**4}
.param f5  = {fd0*ratio**5}
.param f6  = {fd0*ratio**6}
.param f7  = {fd0*ratio**7}
.param f8  = {fd0*ratio**8}
.param f9  = {fd0*ratio**9}
.param f10 = {fd0*ratio**10}
.param f11 = {fd0*ratio**11}
.param f12 = {fd0*ratio**12}
.param f13 = {fd0*ratio**13}
.param f14 = {fd0*ratio**14}
.param f15 = {fd0*ratio**15}
.param f16 = {fd0*ratio**16}
.param f17 = {fd0*ratio**17}
.param f18 = {fd0*ratio**18}
.param c0  = {tcm + 4/gd0*(1 - ratio**(-0))/(1 - 1/ratio)}
.param c1  = {tcm + 4/gd0*(1 - ratio**(-1))/(1 - 1/ratio)}
.param c2  = {tcm + 4/gd0*(1 - ratio**(-2))/(1 - 1/ratio)}
.param c3  = {tcm + 4/gd0*(1 - ratio**(-3))/(1 - 1/ratio)}
.param c4  = {tcm + 4/gd0*(1 - ratio**(-4))/(1 - 1/ratio)}
.param c5  = {tcm + 4/gd0*(1 - ratio**(-5))/(1 - 1/ratio)}
.param c6  = {tcm + 4/gd0*(1 - ratio**(-6))/(1 - 1/ratio)}
.param c7  = {tcm + 4/gd0*(1 - ratio**(-7))/(1 - 1/ratio)}
.param c8  = {tcm + 4/gd0*(1 - ratio**(-8))/(1 - 1/ratio)}
.param c9  = {tcm + 4/gd0*(1 - ratio**(-9))/(1 - 1/ratio)}
.param c10 = {tcm + 4/gd0*(1 - ratio**(-10))/(1 - 1/ratio)}
.param c11 = {tcm + 4/gd0*(1 - ratio**(-11))/(1 - 1/ratio)}
.param c12 = {tcm + 4/gd0*(1 - ratio**(-12))/(1 - 1/ratio)}
.param c13 = {tcm + 4/gd0*(1 - ratio**(-13))/(1 - 1/ratio)}
.param c14 = {tcm + 4/gd0*(1 - ratio**(-14))/(1 - 1/ratio)}
.param c15 = {tcm + 4/gd0*(1 - ratio**(-15))/(1 - 1/ratio)}
.param c16 = {tcm + 4/gd0*(1 - ratio**(-16))/(1 - 1/ratio)}
.param c17 = {tcm + 4/gd0*(1 - ratio**(-17))/(1 - 1/ratio)}
.param c18 = {tcm + 4/gd0*(1 - ratio**(-18))/(1 - 1/ratio)}
.param c19 = {tcm + 4/gd0*(1 - ratio**(-19))/(1 - 1/ratio)}
.param g0  = {gd0*ratio**0}
.param g1  = {gd0*ratio**1}
.param g2  = {gd0*ratio**2}
.param g3  = {gd0*ratio**3}
.param g4  = {gd0*ratio**4}
.param g5  = {gd0*ratio**5}
.param g6  = {gd0*ratio**6}
.param g7  = {gd0*ratio**7}
.param g8  = {gd0*ratio**8}
.param g9  = {gd0*ratio**9}
.param g10 = {gd0*ratio**10}
.param g11 = {gd0*ratio**11}
.param g12 = {gd0*ratio**12}
.param g13 = {gd0*ratio**13}
.param g14 = {gd0*ratio**14}
.param g15 = {gd0*ratio**15}
.param g16 = {gd0*ratio**16}
.param g17 = {gd0*ratio**17}
.param g18 = {gd0*ratio**18}
.param g19 = 96meg
istep    xdut.xstage.sum_n xdut.xstage.sum_p pwl(0 0 {tset} 0 {tset + 0.1n} {qstep/20n} {tset + 20n} {qstep/20n} {tset + 20.1n} 0)
bd0      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t0, t1)*tone(time, t0, f0)
bd1      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t1, t2)*tone(time, t1, f1)
bd2      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t2, t3)*tone(time, t2, f2)
bd3      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t3, t4)*tone(time, t3, f3)
bd4      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t4, t5)*tone(time, t4, f4)
bd5      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t5, t6)*tone(time, t5, f5)
bd6      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t6, t7)*tone(time, t6, f6)
bd7      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t7, t8)*tone(time, t7, f7)
bd8      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t8, t9)*tone(time, t8, f8)
bd9      xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t9, t10)*tone(time, t9, f9)
bd10     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t10, t11)*tone(time, t10, f10)
bd11     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t11, t12)*tone(time, t11, f11)
bd12     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t12, t13)*tone(time, t12, f12)
bd13     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t13, t14)*tone(time, t13, f13)
bd14     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t14, t15)*tone(time, t14, f14)
bd15     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t15, t16)*tone(time, t15, f15)
bd16     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t16, t17)*tone(time, t16, f16)
bd17     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t17, t18)*tone(time, t17, f17)
bd18     xdut.xstage.sum_n xdut.xstage.sum_p i = win(time, t18, t19)*tone(time, t18, f18)
bcp0     0 xdut.xstage.outp i = 4*win(time, c0, c1)*tone(time, c0, g0)
bcn0     0 xdut.xstage.outn i = 4*win(time, c0, c1)*tone(time, c0, g0)
bcp1     0 xdut.xstage.outp i = 4*win(time, c1, c2)*tone(time, c1, g1)
bcn1     0 xdut.xstage.outn i = 4*win(time, c1, c2)*tone(time, c1, g1)
bcp2     0 xdut.xstage.outp i = 4*win(time, c2, c3)*tone(time, c2, g2)
bcn2     0 xdut.xstage.outn i = 4*win(time, c2, c3)*tone(time, c2, g2)
bcp3     0 xdut.xstage.outp i = 4*win(time, c3, c4)*tone(time, c3, g3)
bcn3     0 xdut.xstage.outn i = 4*win(time, c3, c4)*tone(time, c3, g3)
bcp4     0 xdut.xstage.outp i = 4*win(time, c4, c5)*tone(time, c4, g4)
bcn4     0 xdut.xstage.outn i = 4*win(time, c4, c5)*tone(time, c4, g4)
bcp5     0 xdut.xstage.outp i = 4*win(time, c5, c6)*tone(time, c5, g5)
bcn5     0 xdut.xstage.outn i = 4*win(time, c5, c6)*tone(time, c5, g5)
bcp6     0 xdut.xstage.outp i = 4*win(time, c6, c7)*tone(time, c6, g6)
bcn6     0 xdut.xstage.outn i = 4*win(time, c6, c7)*tone(time, c6, g6)
bcp7     0 xdut.xstage.outp i = 4*win(time, c7, c8)*tone(time, c7, g7)
bcn7     0 xdut.xstage.outn i = 4*win(time, c7, c8)*tone(time, c7, g7)
bcp8     0 xdut.xstage.outp i = 4*win(time, c8, c9)*tone(time, c8, g8)
bcn8     0 xdut.xstage.outn i = 4*win(time, c8, c9)*tone(time, c8, g8)
bcp9     0 xdut.xstage.outp i = 4*win(time, c9, c10)*tone(time, c9, g9)
bcn9     0 xdut.xstage.outn i = 4*win(time, c9, c10)*tone(time, c9, g9)
bcp10    0 xdut.xstage.outp i = 4*win(time, c10, c11)*tone(time, c10, g10)
bcn10    0 xdut.xstage.outn i = 4*win(time, c10, c11)*tone(time, c10, g10)
bcp11    0 xdut.xstage.outp i = 4*win(time, c11, c12)*tone(time, c11, g11)
bcn11    0 xdut.xstage.outn i = 4*win(time, c11, c12)*tone(time, c11, g11)
bcp12    0 xdut.xstage.outp i = 4*win(time, c12, c13)*tone(time, c12, g12)
bcn12    0 xdut.xstage.outn i = 4*win(time, c12, c13)*tone(time, c12, g12)
bcp13    0 xdut.xstage.outp i = 4*win(time, c13, c14)*tone(time, c13, g13)
bcn13    0 xdut.xstage.outn i = 4*win(time, c13, c14)*tone(time, c13, g13)
bcp14    0 xdut.xstage.outp i = 4*win(time, c14, c15)*tone(time, c14, g14)
bcn14    0 xdut.xstage.outn i = 4*win(time, c14, c15)*tone(time, c14, g14)
bcp15    0 xdut.xstage.outp i = 4*win(time, c15, c16)*tone(time, c15, g15)
bcn15    0 xdut.xstage.outn i = 4*win(time, c15, c16)*tone(time, c15, g15)
bcp16    0 xdut.xstage.outp i = 4*win(time, c16, c17)*tone(time, c16, g16)
bcn16    0 xdut.xstage.outn i = 4*win(time, c16, c17)*tone(time, c16, g16)
bcp17    0 xdut.xstage.outp i = 4*win(time, c17, c18)*tone(time, c17, g17)
bcn17    0 xdut.xstage.outn i = 4*win(time, c17, c18)*tone(time, c17, g17)
bcp18    0 xdut.xstage.outp i = 4*win(time, c18, c19)*tone(time, c18, g18)
bcn18    0 xdut.xstage.outn i = 4*win(time, c18, c19)*tone(time, c18, g18)
bcp19    0 xdut.xstage.outp i = 4*win(time, c19, tcmend)*tone(time, c19, g19)
bcn19    0 xdut.xstage.outn i = 4*win(time, c19, tcmend)*tone(time, c19, g19)


* Step control for the tones: a 1 V copy of each tone set at twice its
* frequency across 1 pF, so that the truncation-error control takes about
* 50 points a period of the tone that is on, while the clocked part keeps
* the convert deck's 20 ns limit. Against a run with a 0.1 ns limit this
* read the margins of configuration 0 within 0.4 degrees, where a fixed
* 1 ns limit read the common-mode margin 3.3 degrees low (third cut, tt).
bpaced   paced 0 v = win(time, t0, t1)*sin(12.56637061*f0*(time - t0)) +
+        win(time, t1, t2)*sin(12.56637061*f1*(time - t1)) +
+        win(time, t2, t3)*sin(12.56637061*f2*(time - t2)) +
+        win(time, t3, t4)*sin(12.56637061*f3*(time - t3)) +
+        win(time, t4, t5)*sin(12.56637061*f4*(time - t4)) +
+        win(time, t5, t6)*sin(12.56637061*f5*(time - t5)) +
+        win(time, t6, t7)*sin(12.56637061*f6*(time - t6)) +
+        win(time, t7, t8)*sin(12.56637061*f7*(time - t7)) +
+        win(time, t8, t9)*sin(12.56637061*f8*(time - t8)) +
+        win(time, t9, t10)*sin(12.56637061*f9*(time - t9)) +
+        win(time, t10, t11)*sin(12.56637061*f10*(time - t10)) +
+        win(time, t11, t12)*sin(12.56637061*f11*(time - t11)) +
+        win(time, t12, t13)*sin(12.56637061*f12*(time - t12)) +
+        win(time, t13, t14)*sin(12.56637061*f13*(time - t13)) +
+        win(time, t14, t15)*sin(12.56637061*f14*(time - t14)) +
+        win(time, t15, t16)*sin(12.56637061*f15*(time - t15)) +
+        win(time, t16, t17)*sin(12.56637061*f16*(time - t16)) +
+        win(time, t17, t18)*sin(12.56637061*f17*(time - t17)) +
+        win(time, t18, t19)*sin(12.56637061*f18*(time - t18))
cpaced   paced 0 1p
bpacec   pacec 0 v = win(time, c0, c1)*sin(12.56637061*g0*(time - c0)) +
+        win(time, c1, c2)*sin(12.56637061*g1*(time - c1)) +
+        win(time, c2, c3)*sin(12.56637061*g2*(time - c2)) +
+        win(time, c3, c4)*sin(12.56637061*g3*(time - c3)) +
+        win(time, c4, c5)*sin(12.56637061*g4*(time - c4)) +
+        win(time, c5, c6)*sin(12.56637061*g5*(time - c5)) +
+        win(time, c6, c7)*sin(12.56637061*g6*(time - c6)) +
+        win(time, c7, c8)*sin(12.56637061*g7*(time - c7)) +
+        win(time, c8, c9)*sin(12.56637061*g8*(time - c8)) +
+        win(time, c9, c10)*sin(12.56637061*g9*(time - c9)) +
+        win(time, c10, c11)*sin(12.56637061*g10*(time - c10)) +
+        win(time, c11, c12)*sin(12.56637061*g11*(time - c11)) +
+        win(time, c12, c13)*sin(12.56637061*g12*(time - c12)) +
+        win(time, c13, c14)*sin(12.56637061*g13*(time - c13)) +
+        win(time, c14, c15)*sin(12.56637061*g14*(time - c14)) +
+        win(time, c15, c16)*sin(12.56637061*g15*(time - c15)) +
+        win(time, c16, c17)*sin(12.56637061*g16*(time - c16)) +
+        win(time, c17, c18)*sin(12.56637061*g17*(time - c17)) +
+        win(time, c18, c19)*sin(12.56637061*g18*(time - c18)) +
+        win(time, c19, tcmend)*sin(12.56637061*g19*(time - c19))
cpacec   pacec 0 1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu trtol=1
save xdut.xstage.outp xdut.xstage.outn xdut.xstage.sum_p xdut.xstage.sum_n
let run = floor(@vpar_run[dc] + 0.5)
let cf = floor(@vpar_config[dc] + 0.5)
let fb = floor(@vpar_fast[dc] + 0.5)
let tset = @vpar_tset[dc]
let tdiff = @vpar_tdiff[dc]
let tcm = @vpar_tcm[dc]
let stop = @vpar_tend[dc]
let ratio = 1.189207115
tran 0.05n $&stop 0 20n
linearize
let vd = v(xdut.xstage.outp) - v(xdut.xstage.outn)
let vc = (v(xdut.xstage.outp) + v(xdut.xstage.outn))/2

* operating point before the tones
let tb = tset - 10e-9
meas tran out_cm find vc at=$&tb
meas tran out_diff find vd at=$&tb
meas tran sum_cm find v(xdut.xstage.sum_p) at=$&tb
echo "loop_bias run $&run config $&cf fast $&fb out_cm $&out_cm out_diff $&out_diff sum_cm $&sum_cm"

* charge step: settled difference across the 20 ns pulse
let tq = tset + 400e-9
meas tran before find vd at=$&tb
meas tran after find vd at=$&tq
echo "loop_step run $&run config $&cf fast $&fb before $&before after $&after"

* differential tones, three periods measured after three settling periods
let start = tdiff
let k = 0
while k < 19
  let f = 6e6*ratio^(k - 2)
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
let start = tcm
let k = 0
while k < 20
  let f = 4e6*ratio^(k - 2)
  if k = 19
    let f = 96e6
  end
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
.endc

.end
