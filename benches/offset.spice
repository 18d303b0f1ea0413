Anorad offset bench: decision-level error of the stage, untrimmed
* ----------------------------------------------------------------------------
* offset.spice    Comparator threshold plus next-residue offset over G
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* The converter's own phases run a fixed word at 2.5 MHz with the 10-bit
* bias. Four cycles of the first word let the common mode settle. Cycles 0
* to 4: A transfers the input to about 0.29 V, B takes it to near zero, A
* samples that and amplifies it twice on the same charge, with D forced to 0
* and then 1. Cycles 5 to 8: A transfers a zero sample, B samples it and
* amplifies it twice with D forced to 0 and 1. From cycle 9 set A samples
* 0.3 V and amplifies it with D forced to 1 in turn, so every residue that
* the servo reads comes from a fresh sample; the strobes of set A's residues
* are left free and the others forced. After each free strobe a servo moves
* vrefp by the comparator's own decision, in steps that halve from 21 mV, so
* 9 strobes cover +-41.9 mV and end with a step of 0.08 mV. A residue
* amplified again from the same charge drifts by about 0.15 of the OTA's
* offset a cycle, because the summing nodes are reset between phases, and a
* servo on such residues follows the drift instead of the threshold.
.param tcyc    = 400n
.param tw      = 2u
.param edge    = 0.5n
.param tservo  = {tw + 11*tcyc + 30n}
.param vin_dc  = 0.30

* ----------------------------------------------------------------------------
* Supplies, reference, input, clock
* ----------------------------------------------------------------------------
vdda     vdda_src 0 pwl(0 0 0.5u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
bvrefp   vrefp_src 0 v = 1.1 + v(vcorr)
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vinp     vinp_src 0 {0.8 + vin_dc/2}
vinn     vinn_src 0 {0.8 - vin_dc/2}
rinp     vinp_src vinp 1k
rinn     vinn_src vinn 1k
vclk     clk_src 0 pulse(0 {vdd} {tw - 4*tcyc} 2n 2n {tcyc/2 - 2n} {tcyc})
rclk     clk_src clk 50

* Breakpoints every 0.25 ns over the first 3 ns after each clock edge, where
* the strobe, the decision and the word change, and every nanosecond from 6
* to 19 ns after each rising edge, where the gap ends at every corner. Steps
* of 0.3 to 4 ns across either place let Newton land a latch in its other
* state (word, release and DAC latches; design failures note); the
* tolerance bench checks the figures against a run with tighter settings.
vcomb    comb 0 pwl(0 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0
+        6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 19n 0
+        {tcyc/2} 0 {tcyc/2 + 0.25n} 0 {tcyc/2 + 0.5n} 0 {tcyc/2 + 0.75n} 0 {tcyc/2 + 1n} 0 {tcyc/2 + 1.25n} 0
+        {tcyc/2 + 1.5n} 0 {tcyc/2 + 1.75n} 0 {tcyc/2 + 2n} 0 {tcyc/2 + 2.25n} 0 {tcyc/2 + 2.5n} 0 {tcyc/2 + 2.75n} 0 {tcyc/2 + 3n} 0 {tcyc} 0) td={tw - 4*tcyc} r=0
rcomb    comb 0 1meg

* ----------------------------------------------------------------------------
* Word: cycles 0 to 9, then the servo cycles
* ----------------------------------------------------------------------------
* In the servo cycles set A amplifies in even cycles and samples in odd
* ones; amp_alt takes over w_amp from the falling edge before cycle 10. It
* also forces the decision that set A's amplification takes (the strobes of
* even cycles) and leaves free those that end it (odd cycles).
* The word of cycle c is on the pins from the falling edge before it.
.subckt word_seq out v0=0 v1=0 v2=0 v3=0 v4=0 v5=0 v6=0 v7=0 v8=0 v9=0 vrest=0
+ tw=2u tcyc=400n edge=0.5n
vbit src 0 pwl(0 {v0}
+ {tw + 0.5*tcyc} {v0} {tw + 0.5*tcyc + edge} {v1}
+ {tw + 1.5*tcyc} {v1} {tw + 1.5*tcyc + edge} {v2}
+ {tw + 2.5*tcyc} {v2} {tw + 2.5*tcyc + edge} {v3}
+ {tw + 3.5*tcyc} {v3} {tw + 3.5*tcyc + edge} {v4}
+ {tw + 4.5*tcyc} {v4} {tw + 4.5*tcyc + edge} {v5}
+ {tw + 5.5*tcyc} {v5} {tw + 5.5*tcyc + edge} {v6}
+ {tw + 6.5*tcyc} {v6} {tw + 6.5*tcyc + edge} {v7}
+ {tw + 7.5*tcyc} {v7} {tw + 7.5*tcyc + edge} {v8}
+ {tw + 8.5*tcyc} {v8} {tw + 8.5*tcyc + edge} {v9}
+ {tw + 9.5*tcyc} {v9} {tw + 9.5*tcyc + edge} {vrest})
rbit src out 1k
.ends word_seq

*                            0       1       2       3       4       5       6       7       8       9       servo
xwamp  amp_seq   word_seq v0=0     v1={vdd} v2=0    v3={vdd} v4={vdd} v5=0    v6={vdd} v7=0    v8=0    v9=0    vrest=0
+      tw={tw} tcyc={tcyc} edge={edge}
vampalt amp_alt  0 pulse(0 {vdd} {tw + 9.5*tcyc} {edge} {edge} {tcyc - edge} {2*tcyc})
bwamp  amp_src   0 v = v(amp_seq) + v(amp_alt)
rwamp  amp_src   w_amp 1k
xwin   w_in      word_seq v0={vdd} v1={vdd} v2=0    v3=0     v4=0     v5=0    v6=0     v7=0    v8=0    v9={vdd} vrest={vdd}
+      tw={tw} tcyc={tcyc} edge={edge}
xwzero w_zero    word_seq v0=0     v1=0     v2=0    v3=0     v4=0     v5={vdd} v6={vdd} v7=0   v8=0    v9=0    vrest=0
+      tw={tw} tcyc={tcyc} edge={edge}
xwxfer w_xfer    word_seq v0=0     v1={vdd} v2={vdd} v3=0    v4=0     v5=0    v6={vdd} v7={vdd} v8=0   v9=0    vrest=0
+      tw={tw} tcyc={tcyc} edge={edge}
xwfen  fen_seq   word_seq v0={vdd} v1=0     v2={vdd} v3={vdd} v4={vdd} v5={vdd} v6=0    v7={vdd} v8={vdd} v9={vdd} vrest=0
+      tw={tw} tcyc={tcyc} edge={edge}
bwfen  fen_src   0 v = v(fen_seq) + v(amp_alt)
rwfen  fen_src   force_en 1k
xwfval force_val word_seq v0={vdd} v1=0     v2={vdd} v3=0    v4={vdd} v5={vdd} v6=0     v7=0    v8={vdd} v9={vdd} vrest={vdd}
+      tw={tw} tcyc={tcyc} edge={edge}
vfast    fast_src 0 0
rwfast   fast_src fast_bias 1k

xdut     vinp vinn vrefp vrefn clk w_amp w_in w_zero w_xfer
+        force_en force_val fast_bias d vdda vssa anorad

* ----------------------------------------------------------------------------
* Servo
* ----------------------------------------------------------------------------
* From 30 to 40 ns after each free strobe, when the comparator's decision
* latch (q against qb, nets of the stage itself) has long settled, a current
* of the decision's sign charges 1 pF, 21 mV of vrefp for the first strobe.
vgate    gate 0 pulse(0 1 {tservo} 0.1n 0.1n 10n {2*tcyc})
bserv    0 vcorr i = time > tservo ? 2.1u*v(gate)*exp(-(time - tservo)*0.693147/(2*tcyc))
+        * (v(xdut.xstage.q) - v(xdut.xstage.qb))/vdd : 0
cserv    vcorr 0 1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu trtol=1
save xdut.xstage.outp xdut.xstage.outn vcorr xdut.xstage.q xdut.xstage.qb
* Steps of 20 ns gave the same threshold within 0.01 mV at ss_cold sample
* 13, but stopped sample 1 with a time step too small at 4.2 us (design
* failures note), so the steps stay at 5 ns.
tran 0.5n 13.612u 0 5n
let diff = v(xdut.xstage.outp) - v(xdut.xstage.outn)
let tw = 2e-6
let tc = 400e-9

* held value and two residues of each set, read at the clock edges
let t3 = tw + 3*tc
let t4 = tw + 4*tc
let t5 = tw + 5*tc
let t7 = tw + 7*tc
let t8 = tw + 8*tc
let t9 = tw + 9*tc
meas tran held_a find diff at=$&t3
meas tran res_a0 find diff at=$&t4
meas tran res_a1 find diff at=$&t5
meas tran held_b find diff at=$&t7
meas tran res_b0 find diff at=$&t8
meas tran res_b1 find diff at=$&t9
echo "offset_segment 0 held $&held_a residue $&res_a0"
echo "offset_segment 1 held $&held_a residue $&res_a1"
echo "offset_segment 2 held $&held_b residue $&res_b0"
echo "offset_segment 3 held $&held_b residue $&res_b1"

* threshold: set A's residue at the last strobe of the servo and the next
let t27 = tw + 27*tc
let t29 = tw + 29*tc
meas tran before find diff at=$&t27
meas tran after find diff at=$&t29
echo "offset_threshold before $&before after $&after"

* the comparator's own decision at each strobe of the servo, from its
* decision latch 35 ns after the edge; a threshold outside the servo's range
* gives the same decision at every strobe
let latch = v(xdut.xstage.q) - v(xdut.xstage.qb)
let k = 11
while k < 29
  let ta = tw + k*tc + 35e-9
  meas tran qk find latch at=$&ta
  let dk = qk gt 0
  echo "offset_servo edge $&k decision $&dk"
  let k = k + 2
end
.endc

.end
