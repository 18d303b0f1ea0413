Anorad convert bench: whole converter with the controller in d_cosim
* ----------------------------------------------------------------------------
* convert.spice    DC codes in both modes, supply current, bit-8 calibration
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Fast frames start at ffast + 4 us * f (f = 0..7). The clock changes to
* 1.6 MHz in cycle 11 of fast frame 7, and 10-bit frames start at
* fslow + 10 us * f (f = 0..8); frames 7 and 8 are the bit-8 calibration pair.
.param tfast  = 250n
.param tslow  = 625n
.param ffast  = 5.2u
.param tswap  = {ffast + 7*16*tfast + 11*tfast + 150n}
.param fslow  = {ffast + 7*16*tfast + 12*tfast + 4*tslow}

* DC inputs, the same seven in both modes
.param vin0 = -0.59
.param vin1 = -0.35
.param vin2 = -0.12
.param vin3 =  0.0004
.param vin4 =  0.12
.param vin5 =  0.35
.param vin6 =  0.59

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vsupply  vdda_src 0 pwl(0 0 1u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100

* ----------------------------------------------------------------------------
* Clock: 4 MHz, then 1.6 MHz, 2 ns edges, 50 Ohm
* ----------------------------------------------------------------------------
vckf     ckf 0 pulse(0 {vdd} 200n 2n 2n 123n 250n)
vcks     cks 0 pulse(0 {vdd} {tswap + 100n} 2n 2n 310.5n 625n)
bck      ck_src 0 v = time < tswap ? v(ckf) : v(cks)
rck      ck_src clk 50

* ----------------------------------------------------------------------------
* Control pins through 50 Ohm
* ----------------------------------------------------------------------------
vrst     rst_src 0 pwl(0 0 4.1u 0 4.102u {vdd})
rrst     rst_src rst_n 50
vfast    fast_src 0 pwl(0 {vdd} {tswap} {vdd} {tswap + 2n} 0)
rfast    fast_src fast 50
vcal     cal_src 0 pwl(0 0 {fslow + 61u} 0 {fslow + 61.002u} {vdd} {fslow + 63u} {vdd} {fslow + 63.002u} 0)
rcal     cal_src cal 50

* ----------------------------------------------------------------------------
* Input, 1 kOhm per side, changed two cycles before each sample
* ----------------------------------------------------------------------------
.param fa = {ffast - 2*tfast}
.param sa = {fslow - 2*tslow}
vinp     vinp_src 0 pwl(0 {0.8 + vin0/2}
+        {fa + 1*4u} {0.8 + vin0/2} {fa + 1*4u + 10n} {0.8 + vin1/2}
+        {fa + 2*4u} {0.8 + vin1/2} {fa + 2*4u + 10n} {0.8 + vin2/2}
+        {fa + 3*4u} {0.8 + vin2/2} {fa + 3*4u + 10n} {0.8 + vin3/2}
+        {fa + 4*4u} {0.8 + vin3/2} {fa + 4*4u + 10n} {0.8 + vin4/2}
+        {fa + 5*4u} {0.8 + vin4/2} {fa + 5*4u + 10n} {0.8 + vin5/2}
+        {fa + 6*4u} {0.8 + vin5/2} {fa + 6*4u + 10n} {0.8 + vin6/2}
+        {sa} {0.8 + vin6/2} {sa + 10n} {0.8 + vin0/2}
+        {sa + 1*10u} {0.8 + vin0/2} {sa + 1*10u + 10n} {0.8 + vin1/2}
+        {sa + 2*10u} {0.8 + vin1/2} {sa + 2*10u + 10n} {0.8 + vin2/2}
+        {sa + 3*10u} {0.8 + vin2/2} {sa + 3*10u + 10n} {0.8 + vin3/2}
+        {sa + 4*10u} {0.8 + vin3/2} {sa + 4*10u + 10n} {0.8 + vin4/2}
+        {sa + 5*10u} {0.8 + vin4/2} {sa + 5*10u + 10n} {0.8 + vin5/2}
+        {sa + 6*10u} {0.8 + vin5/2} {sa + 6*10u + 10n} {0.8 + vin6/2})
vinn     vinn_src 0 pwl(0 {0.8 - vin0/2}
+        {fa + 1*4u} {0.8 - vin0/2} {fa + 1*4u + 10n} {0.8 - vin1/2}
+        {fa + 2*4u} {0.8 - vin1/2} {fa + 2*4u + 10n} {0.8 - vin2/2}
+        {fa + 3*4u} {0.8 - vin2/2} {fa + 3*4u + 10n} {0.8 - vin3/2}
+        {fa + 4*4u} {0.8 - vin3/2} {fa + 4*4u + 10n} {0.8 - vin4/2}
+        {fa + 5*4u} {0.8 - vin4/2} {fa + 5*4u + 10n} {0.8 - vin5/2}
+        {fa + 6*4u} {0.8 - vin5/2} {fa + 6*4u + 10n} {0.8 - vin6/2}
+        {sa} {0.8 - vin6/2} {sa + 10n} {0.8 - vin0/2}
+        {sa + 1*10u} {0.8 - vin0/2} {sa + 1*10u + 10n} {0.8 - vin1/2}
+        {sa + 2*10u} {0.8 - vin1/2} {sa + 2*10u + 10n} {0.8 - vin2/2}
+        {sa + 3*10u} {0.8 - vin2/2} {sa + 3*10u + 10n} {0.8 - vin3/2}
+        {sa + 4*10u} {0.8 - vin3/2} {sa + 4*10u + 10n} {0.8 - vin4/2}
+        {sa + 5*10u} {0.8 - vin4/2} {sa + 5*10u + 10n} {0.8 - vin5/2}
+        {sa + 6*10u} {0.8 - vin5/2} {sa + 6*10u + 10n} {0.8 - vin6/2})
rinp     vinp_src vinp 1k
rinn     vinn_src vinn 1k

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xdut     vinp vinn vrefp vrefn clk
+        w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18
+        d_out vdda vssa anorad

* ----------------------------------------------------------------------------
* Controller in Icarus through d_cosim
* ----------------------------------------------------------------------------
* a band between the thresholds keeps slow or quiet levels from toggling
.model to_logic   adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.1n fall_delay=0.1n
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n input_load=1e-15
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/anorad_cosim.vvp"]

ain      [clk rst_n fast cal d_out] [clk_l rst_l fast_l cal_l d_l] to_logic
actrl    [clk_l rst_l fast_l cal_l d_l]
+        [w18_l w17_l w16_l w15_l w14_l w13_l w12_l w11_l w10_l w9_l w8_l w7_l w6_l w5_l w4_l w3_l w2_l w1_l w0_l
+         code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l eoc_l
+         s15_l s14_l s13_l s12_l s11_l s10_l s9_l s8_l s7_l s6_l s5_l s4_l s3_l s2_l s1_l s0_l]
+        controller

* control word through a 1 kOhm driver resistance into the phases
aword    [w18_l w17_l w16_l w15_l w14_l w13_l w12_l w11_l w10_l w9_l w8_l w7_l w6_l w5_l w4_l w3_l w2_l w1_l w0_l]
+        [w18_o w17_o w16_o w15_o w14_o w13_o w12_o w11_o w10_o w9_o w8_o w7_o w6_o w5_o w4_o w3_o w2_o w1_o w0_o]
+        to_analog
rw0      w0_o  w0  1k
rw1      w1_o  w1  1k
rw2      w2_o  w2  1k
rw3      w3_o  w3  1k
rw4      w4_o  w4  1k
rw5      w5_o  w5  1k
rw6      w6_o  w6  1k
rw7      w7_o  w7  1k
rw8      w8_o  w8  1k
rw9      w9_o  w9  1k
rw10     w10_o w10 1k
rw11     w11_o w11 1k
rw12     w12_o w12 1k
rw13     w13_o w13 1k
rw14     w14_o w14 1k
rw15     w15_o w15 1k
rw16     w16_o w16 1k
rw17     w17_o w17 1k
rw18     w18_o w18 1k

* code, eoc and the calibration sum, read by the measurements only
aout     [code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l eoc_l
+         s15_l s14_l s13_l s12_l s11_l s10_l s9_l s8_l s7_l s6_l s5_l s4_l s3_l s2_l s1_l s0_l]
+        [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc
+         s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0]
+        to_analog

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
* Loose time-step control keeps the 130 us run short; the codes need about
* 1 mV. ngspice cuts trtol to 1 whenever XSPICE devices are present (the
* controller's bridges), so xtrtol restores the usual value.
option method=gear itl4=40 reltol=3e-3 trtol=7 chgtol=1e-13 vntol=1e-5
set xtrtol=7
save vsupply#branch code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc
+ s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 vdda
tran 2n 129u 0 20n

* frame starts, fixed by the clock and the reset release
let tf0 = 5.2e-6
let ts0 = 5.2e-6 + 7*16*250e-9 + 12*250e-9 + 4*625e-9
let vins = vector(7)
let vins[0] = -0.59
let vins[1] = -0.35
let vins[2] = -0.12
let vins[3] = 0.0004
let vins[4] = 0.12
let vins[5] = 0.35
let vins[6] = 0.59
let weights = vector(10)
let worst = 0
let measured = 0

* codes are read in cycle 15 of each frame
let mode = 0
while mode < 2
  let frame = 0
  while frame < 7
    if mode = 0
      let tread = tf0 + frame*16*250e-9 + 15.5*250e-9
      let bits = 8
    else
      let tread = ts0 + frame*16*625e-9 + 15.5*625e-9
      let bits = 10
    end
    let code = 0
    let bit = 0
    while bit < 10
      let level = 0
      meas tran level find v(code$&bit) at=$&tread
      if level > 0.5*v(vdda)[length(v(vdda))-1]
        let code = code + 2^bit
      end
      let bit = bit + 1
    end
    let lsb = 1.2/2^bits
    let ideal = floor(vins[frame]/lsb + 0.5) + 2^(bits-1)
    if mode = 0
      let got = floor(code/4)
    else
      let got = code
    end
    let error = abs(got - ideal)
    let vin = vins[frame]
    echo "code mode $&bits vin $&vin code $&got ideal $&ideal"
    if error > worst
      let worst = error
    end
    let measured = measured + 1
    let frame = frame + 1
  end
  let mode = mode + 1
end
if measured = 14
  echo "error_lsb = $&worst"
end

* supply current over one whole 10-bit frame
meas tran idda_avg avg i(vsupply) from=$&ts0+10e-6 to=$&ts0+20e-6
if length(idda_avg) = 1
  let idda_ua = -idda_avg*1e6
  echo "idda_ua = $&idda_ua"
end

* bit-8 calibration pair: back-end sums with D(8) forced to 0 and 1
let sums = vector(2)
let pair = 0
while pair < 2
  let tread = ts0 + (8 + pair)*16*625e-9 + 100e-9
  let total = 0
  let bit = 0
  while bit < 16
    let level = 0
    meas tran level find v(s$&bit) at=$&tread
    if level > 0.5*v(vdda)[length(v(vdda))-1]
      let total = total + 2^bit
    end
    let bit = bit + 1
  end
  let sums[pair] = total/256
  let pair = pair + 1
end
let cal_w8 = sums[0] - sums[1]
let cal_s0 = sums[0]
let cal_s1 = sums[1]
echo "cal_s0 = $&cal_s0"
echo "cal_s1 = $&cal_s1"
echo "cal_w8_raw = $&cal_w8"
echo "w8_nominal = 12.1875"
.endc

.end
