Anorad convert bench: whole converter with the controller in d_cosim
* ----------------------------------------------------------------------------
* convert.spice    DC codes in one mode, bit-cycle trace, supply current
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Mode and timing
* ----------------------------------------------------------------------------
* One run converts in one mode: fast = 1 for 8-bit frames at 4 MHz, 0 for
* 10-bit frames at 1.6 MHz. Frame k converts vin k, for nframes frames. The
* convert bench's command sets each run's inputs and frame count
* (scripts/convert_bench.tcl); the deck alone converts the seven below.
.param fastmode = 0
.param tcyc   = {fastmode ? 250n : 625n}
.param tframe = {16*tcyc}
* The clock rises at 200 ns + k tcyc; reset is released at 1.1 us, and
* frame 0 starts on the fifth rising edge after it.
.param tframe0 = {200n + (ceil((1.1u - 200n)/tcyc) + 4)*tcyc}
* the last frame's code is out 15 cycles after its start
.param nframes = 7
.param tstop  = {tframe0 + (nframes - 1)*tframe + 16.5*tcyc + 100n}

* DC inputs, the same in both modes
.param vin0 = -0.59
.param vin1 = -0.35
.param vin2 = -0.12
.param vin3 =  0.0004
.param vin4 =  0.12
.param vin5 =  0.35
.param vin6 =  0.59

* values read by the measurements below
vpar_vin0    par_vin0    0 {vin0}
vpar_vin1    par_vin1    0 {vin1}
vpar_vin2    par_vin2    0 {vin2}
vpar_vin3    par_vin3    0 {vin3}
vpar_vin4    par_vin4    0 {vin4}
vpar_vin5    par_vin5    0 {vin5}
vpar_vin6    par_vin6    0 {vin6}
vpar_tcyc    par_tcyc    0 {tcyc}
vpar_tframe0 par_tframe0 0 {tframe0}
vpar_tstop   par_tstop   0 {tstop}
vpar_fast    par_fast    0 {fastmode}
vpar_frames  par_frames  0 {nframes}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vsupply  vdda_src 0 pwl(0 0 0.5u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100

* ----------------------------------------------------------------------------
* Clock, reset and pins, 2 ns edges through 50 Ohm
* ----------------------------------------------------------------------------
vclk     clk_src 0 pulse(0 {vdd} 200n 2n 2n {tcyc/2 - 2n} {tcyc})
rclk     clk_src clk 50
vrst     rst_src 0 pwl(0 0 1.1u 0 1.102u {vdd})
rrst     rst_src rst_n 50
vfast    fast_src 0 {fastmode*vdd}
rfast    fast_src fast 50
vcal     cal_src 0 0
rcal     cal_src cal 50

* ----------------------------------------------------------------------------
* Input, 1 kOhm per side, changed two cycles before each sample
* ----------------------------------------------------------------------------
.param ta = {tframe0 - 2*tcyc}
vinp     vinp_src 0 pwl(0 {0.8 + vin0/2}
+        {ta + 1*tframe} {0.8 + vin0/2} {ta + 1*tframe + 10n} {0.8 + vin1/2}
+        {ta + 2*tframe} {0.8 + vin1/2} {ta + 2*tframe + 10n} {0.8 + vin2/2}
+        {ta + 3*tframe} {0.8 + vin2/2} {ta + 3*tframe + 10n} {0.8 + vin3/2}
+        {ta + 4*tframe} {0.8 + vin3/2} {ta + 4*tframe + 10n} {0.8 + vin4/2}
+        {ta + 5*tframe} {0.8 + vin4/2} {ta + 5*tframe + 10n} {0.8 + vin5/2}
+        {ta + 6*tframe} {0.8 + vin5/2} {ta + 6*tframe + 10n} {0.8 + vin6/2})
vinn     vinn_src 0 pwl(0 {0.8 - vin0/2}
+        {ta + 1*tframe} {0.8 - vin0/2} {ta + 1*tframe + 10n} {0.8 - vin1/2}
+        {ta + 2*tframe} {0.8 - vin1/2} {ta + 2*tframe + 10n} {0.8 - vin2/2}
+        {ta + 3*tframe} {0.8 - vin2/2} {ta + 3*tframe + 10n} {0.8 - vin3/2}
+        {ta + 4*tframe} {0.8 - vin3/2} {ta + 4*tframe + 10n} {0.8 - vin4/2}
+        {ta + 5*tframe} {0.8 - vin4/2} {ta + 5*tframe + 10n} {0.8 - vin5/2}
+        {ta + 6*tframe} {0.8 - vin5/2} {ta + 6*tframe + 10n} {0.8 - vin6/2})
rinp     vinp_src vinp 1k
rinn     vinn_src vinn 1k

* Breakpoints every 0.25 ns over the first 3 ns after each clock edge, where
* the strobe, the decision and the word change, and every nanosecond from 6
* to 19 ns after each rising edge, where the gap ends at every corner. Steps
* of 0.3 to 4 ns across either place let Newton land a latch in its other
* state (word, release and DAC latches; design failures note); the
* tolerance bench checks the figures against a run with tighter settings.
vcomb    comb 0 pwl(0 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0
+        6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 19n 0
+        {tcyc/2} 0 {tcyc/2 + 0.25n} 0 {tcyc/2 + 0.5n} 0 {tcyc/2 + 0.75n} 0 {tcyc/2 + 1n} 0 {tcyc/2 + 1.25n} 0
+        {tcyc/2 + 1.5n} 0 {tcyc/2 + 1.75n} 0 {tcyc/2 + 2n} 0 {tcyc/2 + 2.25n} 0 {tcyc/2 + 2.5n} 0 {tcyc/2 + 2.75n} 0 {tcyc/2 + 3n} 0 {tcyc} 0) td=200n r=0
rcomb    comb 0 1meg

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xdut     vinp vinn vrefp vrefn clk w_amp w_in w_zero w_xfer
+        force_en force_val fast_bias d vdda vssa anorad

* ----------------------------------------------------------------------------
* Controller in Icarus through d_cosim
* ----------------------------------------------------------------------------
.model to_logic   adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n input_load=1e-15
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/anorad_cosim.vvp"]

ain      [clk rst_n fast cal d] [clk_l rst_l fast_l cal_l d_l] to_logic
actrl    [clk_l rst_l fast_l cal_l d_l]
+        [w6_l w5_l w4_l w3_l w2_l w1_l w0_l
+         code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l eoc_l
+         s15_l s14_l s13_l s12_l s11_l s10_l s9_l s8_l s7_l s6_l s5_l s4_l s3_l s2_l s1_l s0_l]
+        controller

* control word through a 1 kOhm driver resistance
aword    [w6_l w5_l w4_l w3_l w2_l w1_l w0_l] [w6_o w5_o w4_o w3_o w2_o w1_o w0_o] to_analog
rw0      w0_o w_amp     1k
rw1      w1_o w_in      1k
rw2      w2_o w_zero    1k
rw3      w3_o w_xfer    1k
rw4      w4_o force_en  1k
rw5      w5_o force_val 1k
rw6      w6_o fast_bias 1k

* code and eoc, read by the measurement only
aout     [code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l eoc_l]
+        [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc] to_analog

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
* trtol 1: with the relaxed value of 7 the solver took 0.3 ns steps across
* clock edges and landed single latches in their other state. reltol 2e-3
* takes about a fifth of the Newton iterations off a clock; the tolerance
* bench (`make tolerance`, schematic, reltol 1e-4 and a 0.2 ns breakpoint
* comb) gives the same decisions at tt and ss_cold, with at most 0.0062 and
* 0.0193 mV added a cycle (`signoff sim` runs of the tolerance bench as
* mended in commit bc83dfd).
option klu trtol=1 reltol=2e-3
save vsupply#branch vdda clk xdut.xstage.outp xdut.xstage.outn xdut.strobe d eoc
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
let tc = @vpar_tcyc[dc]
let tf0 = @vpar_tframe0[dc]
let tstop = @vpar_tstop[dc]
let fm = floor(@vpar_fast[dc] + 0.5)
let frame_count = floor(@vpar_frames[dc] + 0.5)
tran 1n $&tstop 0 20n

* inputs and the instants set A takes them, for the post script
let bits = 10 - 2*fm
let vins = vector(7)
let vins[0] = @vpar_vin0[dc]
let vins[1] = @vpar_vin1[dc]
let vins[2] = @vpar_vin2[dc]
let vins[3] = @vpar_vin3[dc]
let vins[4] = @vpar_vin4[dc]
let vins[5] = @vpar_vin5[dc]
let vins[6] = @vpar_vin6[dc]
let frame = 0
while frame < frame_count
  let vin = vins[frame]
  let tsample = tf0 + frame*16*tc + tc
  echo "convert_input bits $&bits vin $&vin sample $&tsample"
  let frame = frame + 1
end

* supply current over the whole second frame
if frame_count > 1
  let ta = tf0 + 16*tc
  let tb = ta + 16*tc
  meas tran idda_avg avg i(vsupply) from=$&ta to=$&tb
  if length(idda_avg) = 1
    let idda_ua = -idda_avg*1e6
    echo "convert_supply bits $&bits idda_ua $&idda_ua"
  end
end

* waveforms for the trace and the codes
let residue = v(xdut.xstage.outp) - v(xdut.xstage.outn)
let clock = v(clk)
let strobe = v(xdut.strobe)
let decision = v(d)
let eocv = v(eoc)
let codev = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9))/v(vdda)
let supply = v(vdda)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata convert.dat residue clock strobe decision eocv codev supply
.endc

.end
