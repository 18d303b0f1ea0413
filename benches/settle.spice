Anorad settle bench: residue settling and fast-mode swing of the stage
* ----------------------------------------------------------------------------
* settle.spice    Residue settling in both modes, fast-mode output swing
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Frame
* ----------------------------------------------------------------------------
* Four-cycle frames: A holds the last residue while B resets, A samples the
* input while B holds zero, A transfers while B samples, B forms the residue
* while A samples. The amplifier is never left open loop. The word changes
* on the falling edge before each cycle, as the controller's does.
.param tcyc    = 250n
.param fastbit = 1
.param frame   = {4*tcyc}
.param t0      = {frame*ceil(4u/frame)}

* settle frames (k = 0..3), then swing frames (k = 4..13) in fast mode
.param vin0  =  0.59
.param vin1  = -0.59
.param vin2  =  0.02
.param vin3  = -0.02
* residue levels 0, +-0.62 and +-0.70 V, each input and input + 20 mV
.param vin4  =  0.3106
.param vin5  =  0.3306
.param vin6  =  0.6540
.param vin7  =  0.6740
.param vin8  = -0.6540
.param vin9  = -0.6340
.param vin10 =  0.6982
.param vin11 =  0.7182
.param vin12 = -0.6982
.param vin13 = -0.6782

* ----------------------------------------------------------------------------
* Supplies, reference, clock
* ----------------------------------------------------------------------------
vdda     vdda_src 0 pwl(0 0 1u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vclk     clk_src 0 pulse(0 {vdd} 0 2n 2n {tcyc/2 - 2n} {tcyc})
rclk     clk_src clk 50

* ----------------------------------------------------------------------------
* Control word, one source per bit, repeating every frame
* ----------------------------------------------------------------------------
* high for cycles first .. last of each frame; the whole pattern is delayed
* by 3.5 cycles, so each word arrives half a cycle before its cycle
.subckt word_bit out vdd_level=1.8 first=0 last=0 cycle=250n
vbit src 0 pwl(0 0
+ {first*cycle + 0.5n} 0 {first*cycle + 1n} {vdd_level}
+ {(last + 1)*cycle - 1n} {vdd_level} {(last + 1)*cycle - 0.5n} 0
+ {4*cycle} 0) td={3.5*cycle} r=0
rbit src out 1k
.ends word_bit

* two windows, the second after the first
.subckt word_bit2 out vdd_level=1.8 first=0 last=0 second=2 until=2 cycle=250n
vbit src 0 pwl(0 0
+ {first*cycle + 0.5n} 0 {first*cycle + 1n} {vdd_level}
+ {(last + 1)*cycle - 1n} {vdd_level} {(last + 1)*cycle - 0.5n} 0
+ {second*cycle + 0.5n} 0 {second*cycle + 1n} {vdd_level}
+ {(until + 1)*cycle - 1n} {vdd_level} {(until + 1)*cycle - 0.5n} 0
+ {4*cycle} 0) td={3.5*cycle} r=0
rbit src out 1k
.ends word_bit2

* set A: holds its last sample in 0, samples the input in 1, transfers in 2,
* samples the residue in 3
xw0    w0    word_bit2 vdd_level={vdd} first=1 last=1 second=3 until=3 cycle={tcyc}
rw1   w1   vssa 1k
xw2    w2    word_bit2 vdd_level={vdd} first=0 last=0 second=2 until=2 cycle={tcyc}
xw3    w3    word_bit2 vdd_level={vdd} first=0 last=0 second=2 until=3 cycle={tcyc}
xw4    w4    word_bit2 vdd_level={vdd} first=0 last=0 second=2 until=3 cycle={tcyc}
xw5    w5    word_bit2 vdd_level={vdd} first=0 last=0 second=2 until=2 cycle={tcyc}
rw6   w6   vssa 1k
xw7   w7   word_bit vdd_level={vdd} first=1 last=1 cycle={tcyc}
rw8   w8   vssa 1k
* set B: reset in 0, holds zero charge in 1, samples in 2, residue in 3
xw9    w9    word_bit2 vdd_level={vdd} first=0 last=0 second=2 until=2 cycle={tcyc}
xw10  w10  word_bit vdd_level={vdd} first=0 last=0 cycle={tcyc}
xw11   w11   word_bit2 vdd_level={vdd} first=1 last=1 second=3 until=3 cycle={tcyc}
xw12  w12  word_bit vdd_level={vdd} first=1 last=2 cycle={tcyc}
xw13  w13  word_bit vdd_level={vdd} first=1 last=3 cycle={tcyc}
xw14   w14   word_bit2 vdd_level={vdd} first=1 last=1 second=3 until=3 cycle={tcyc}
xw15  w15  word_bit vdd_level={vdd} first=3 last=3 cycle={tcyc}
rw16  w16  vssa 1k
rw17  w17  vssa 1k
vw18  w18_src 0 {fastbit*vdd}
rw18  w18_src w18 1k

* ----------------------------------------------------------------------------
* Input, 1 kOhm per side, changed at the start of each frame
* ----------------------------------------------------------------------------
.param ti = {t0 - frame}
vinp  vinp_src 0 pwl(0 {0.8 + vin0/2}
+ {ti + 1*frame} {0.8 + vin0/2}  {ti + 1*frame + 5n} {0.8 + vin0/2}
+ {ti + 2*frame} {0.8 + vin0/2}  {ti + 2*frame + 5n} {0.8 + vin1/2}
+ {ti + 3*frame} {0.8 + vin1/2}  {ti + 3*frame + 5n} {0.8 + vin2/2}
+ {ti + 4*frame} {0.8 + vin2/2}  {ti + 4*frame + 5n} {0.8 + vin3/2}
+ {ti + 5*frame} {0.8 + vin3/2}  {ti + 5*frame + 5n} {0.8 + vin4/2}
+ {ti + 6*frame} {0.8 + vin4/2}  {ti + 6*frame + 5n} {0.8 + vin5/2}
+ {ti + 7*frame} {0.8 + vin5/2}  {ti + 7*frame + 5n} {0.8 + vin6/2}
+ {ti + 8*frame} {0.8 + vin6/2}  {ti + 8*frame + 5n} {0.8 + vin7/2}
+ {ti + 9*frame} {0.8 + vin7/2}  {ti + 9*frame + 5n} {0.8 + vin8/2}
+ {ti + 10*frame} {0.8 + vin8/2} {ti + 10*frame + 5n} {0.8 + vin9/2}
+ {ti + 11*frame} {0.8 + vin9/2} {ti + 11*frame + 5n} {0.8 + vin10/2}
+ {ti + 12*frame} {0.8 + vin10/2} {ti + 12*frame + 5n} {0.8 + vin11/2}
+ {ti + 13*frame} {0.8 + vin11/2} {ti + 13*frame + 5n} {0.8 + vin12/2}
+ {ti + 14*frame} {0.8 + vin12/2} {ti + 14*frame + 5n} {0.8 + vin13/2})
vinn  vinn_src 0 pwl(0 {0.8 - vin0/2}
+ {ti + 1*frame} {0.8 - vin0/2}  {ti + 1*frame + 5n} {0.8 - vin0/2}
+ {ti + 2*frame} {0.8 - vin0/2}  {ti + 2*frame + 5n} {0.8 - vin1/2}
+ {ti + 3*frame} {0.8 - vin1/2}  {ti + 3*frame + 5n} {0.8 - vin2/2}
+ {ti + 4*frame} {0.8 - vin2/2}  {ti + 4*frame + 5n} {0.8 - vin3/2}
+ {ti + 5*frame} {0.8 - vin3/2}  {ti + 5*frame + 5n} {0.8 - vin4/2}
+ {ti + 6*frame} {0.8 - vin4/2}  {ti + 6*frame + 5n} {0.8 - vin5/2}
+ {ti + 7*frame} {0.8 - vin5/2}  {ti + 7*frame + 5n} {0.8 - vin6/2}
+ {ti + 8*frame} {0.8 - vin6/2}  {ti + 8*frame + 5n} {0.8 - vin7/2}
+ {ti + 9*frame} {0.8 - vin7/2}  {ti + 9*frame + 5n} {0.8 - vin8/2}
+ {ti + 10*frame} {0.8 - vin8/2} {ti + 10*frame + 5n} {0.8 - vin9/2}
+ {ti + 11*frame} {0.8 - vin9/2} {ti + 11*frame + 5n} {0.8 - vin10/2}
+ {ti + 12*frame} {0.8 - vin10/2} {ti + 12*frame + 5n} {0.8 - vin11/2}
+ {ti + 13*frame} {0.8 - vin11/2} {ti + 13*frame + 5n} {0.8 - vin12/2}
+ {ti + 14*frame} {0.8 - vin12/2} {ti + 14*frame + 5n} {0.8 - vin13/2})
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* ----------------------------------------------------------------------------
* Converter's analog top, word from the sources above
* ----------------------------------------------------------------------------
xdut  vinp vinn vrefp vrefn clk
+     w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18
+     d_out vdda vssa anorad

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=gear reltol=1e-4
save xdut.xstage.outp xdut.xstage.outn

* runs: fast, fast with 5 us phases, 10-bit, 10-bit with 5 us phases
let cycles = vector(4)
let cycles[0] = 250e-9
let cycles[1] = 5e-6
let cycles[2] = 625e-9
let cycles[3] = 5e-6
let frames = vector(4)
let frames[0] = 14
let frames[1] = 4
let frames[2] = 4
let frames[3] = 4

let run = 0
while run < 4
  setplot const
  let tc = cycles[run]
  let fb = 1 - floor(run/2)
  let nf = frames[run]
  alterparam tcyc = $&tc
  alterparam fastbit = $&fb
  reset
  save xdut.xstage.outp xdut.xstage.outn
  let fr = 4*tc
  let start = fr*ceil(4e-6/fr)
  let stop = start + nf*fr + tc
  let tmax = tc/25
  tran 0.5n $&stop 0 $&tmax
  let diff = v(xdut.xstage.outp) - v(xdut.xstage.outn)
  let twin = 250e-9
  if fb = 1
    let twin = 100e-9
  end

* settle frames: end of cycles 1 to 3, extremes from twin to the end of 2 and 3
  let k = 0
  while k < 4
    let c = 1
    while c < 4
      let tstart = start + (4*k + c)*tc
      let tend = tstart + tc - 1e-9
      let ta = tstart + twin
      meas tran endv find diff at=$&tend
      meas tran hi max diff from=$&ta to=$&tend
      meas tran lo min diff from=$&ta to=$&tend
      echo "settle_raw run $&run frame $&k cycle $&c end $&endv high $&hi low $&lo"
      let c = c + 1
    end
    let k = k + 1
  end

* swing frames: settled residue
  let k = 4
  while k < nf
    let tend = start + (4*k + 4)*tc - 1e-9
    meas tran sv find diff at=$&tend
    echo "swing_raw frame $&k end $&sv"
    let k = k + 1
  end
  setplot const
  destroy all
  let run = run + 1
end
.endc

.end
