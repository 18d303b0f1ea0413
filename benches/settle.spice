Anorad settle bench: residue settling and fast-mode swing of the stage
* ----------------------------------------------------------------------------
* settle.spice    Residue settling in both modes, fast-mode output swing
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Frame
* ----------------------------------------------------------------------------
* Four-cycle frames in the converter's own order: B amplifies while A
* samples the input, A transfers while B samples, B and then A amplify. Every
* decision is forced, so every step is known. The word of a cycle is on the
* pins from the falling edge before it to the falling edge in it, as the
* controller drives it.
.param tcyc    = 250n
.param fastbit = 1
.param nframes = 19
.param run     = 0
* frame 0 of this run is frame first of the list below (0, or 10 for the
* run that takes the last three swing groups), and the warm-up forces the
* decisions to pre_d, those of the run's first frame
.param first   = 0
.param pre_d   = 1
* 1 writes the residue waveform to settle.dat for the model bench
.param trace   = 0
.param frame   = {4*tcyc}
* at least 4 us and two frames of warm-up: with 5 us phases the first frame
* starts during power-up, and its residues rail
.param t0      = {frame*max(2, ceil(4u/frame))}
.param edge    = 0.5n

* settle frames (k = 0..3), then swing frames (k = 4..18) in fast mode:
* residues of 0, +-0.62 and +-0.70 V in cycle 2, each as three frames, a
* priming frame and the measured pair at the level and 20 mV higher. Both frames
* of a pair then follow a frame of the same input and decisions, so a
* residue that leaks into the next sample (the stage's memory) is the same
* for both and drops out of their difference.
.param vin0  =  0.59
.param vin1  = -0.59
.param vin2  =  0.02
.param vin3  = -0.02
.param vin4  =  0.3106
.param vin5  =  0.3106
.param vin6  =  0.3306
.param vin7  =  0.6540
.param vin8  =  0.6540
.param vin9  =  0.6740
.param vin10 = -0.6540
.param vin11 = -0.6540
.param vin12 = -0.6340
.param vin13 =  0.6982
.param vin14 =  0.6982
.param vin15 =  0.7182
.param vin16 = -0.6982
.param vin17 = -0.6982
.param vin18 = -0.6782

* forced decisions of cycles 2, 3 and 0 of frame k as d2*4 + d3*2 + d0, each
* keeping the residue in range
.param fd0  = 7
.param fd1  = 0
.param fd2  = 4
.param fd3  = 3
.param fd4  = 6
.param fd5  = 6
.param fd6  = 6
.param fd7  = 7
.param fd8  = 7
.param fd9  = 7
.param fd10 = 0
.param fd11 = 0
.param fd12 = 0
.param fd13 = 7
.param fd14 = 7
.param fd15 = 7
.param fd16 = 0
.param fd17 = 0
.param fd18 = 0

* One run has one clock period and bias. The settle bench's command runs
* five: fast mode with the settle frames and the first two swing groups
* (run 0), fast mode with 5 us phases (run 1), 10-bit mode (run 2), 10-bit
* mode with 5 us phases (run 3), and fast mode with the last three swing
* groups (run 4, frames 10 to 18 of the list).
vpar_tcyc    par_tcyc    0 {tcyc}
vpar_fast    par_fast    0 {fastbit}
vpar_frames  par_frames  0 {nframes}
vpar_run     par_run     0 {run}
vpar_trace   par_trace   0 {trace}
vpar_first   par_first   0 {first}

* ----------------------------------------------------------------------------
* Supplies, reference, clock
* ----------------------------------------------------------------------------
vdda     vdda_src 0 pwl(0 0 0.5u {vdd})
rdda     vdda_src vdda 0.5
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vclk     clk_src 0 pulse(0 {vdd} 0 2n 2n {tcyc/2 - 2n} {tcyc})
rclk     clk_src clk 50

* ----------------------------------------------------------------------------
* Word
* ----------------------------------------------------------------------------
* set A amplifies in odd cycles
vamp     amp_src 0 pulse(0 {vdd} {tcyc/2} {edge} {edge} {tcyc - edge} {2*tcyc})
rwamp    amp_src w_amp 1k
* input in words 0 and 1, transfer in words 1 and 2
vin      in_src 0 pulse(0 {vdd} {frame - tcyc/2} {edge} {edge} {2*tcyc - edge} {frame})
rwin     in_src w_in 1k
vxfer    xfer_src 0 pulse(0 {vdd} {tcyc/2} {edge} {edge} {2*tcyc - edge} {frame})
rwxfer   xfer_src w_xfer 1k
vzero    zero_src 0 0
rwzero   zero_src w_zero 1k
* decisions forced in words 2, 3 and 0
vfen     fen_src 0 pulse(0 {vdd} {1.5*tcyc} {edge} {edge} {3*tcyc - edge} {frame})
rwfen    fen_src force_en 1k
vfast    fast_src 0 {fastbit*vdd}
rwfast   fast_src fast_bias 1k

* Forced decisions of cycles 2, 3 and 0 of frame k; the sources are
* stacked, one frame each.
.subckt forced_frame top bottom k=0 code=0 tcyc=250n t0=4u vdd_level=1.8
.param d2 = {floor(code/4)}
.param d3 = {floor(code/2) - 2*floor(code/4)}
.param d0 = {code - 2*floor(code/2)}
.param s2 = {t0 + 4*k*tcyc + 1.5*tcyc}
vframe top bottom pwl(0 0 {s2} 0 {s2 + 0.5n} {d2*vdd_level}
+ {s2 + tcyc} {d2*vdd_level} {s2 + tcyc + 0.5n} {d3*vdd_level}
+ {s2 + 2*tcyc} {d3*vdd_level} {s2 + 2*tcyc + 0.5n} {d0*vdd_level}
+ {s2 + 3*tcyc} {d0*vdd_level} {s2 + 3*tcyc + 0.5n} 0)
.ends forced_frame

* before frame 0 the converter runs frames of the first input with the
* decisions of that frame (pre_d); with the other decision its residues
* would rail and frame 0 would start from an overload
vfvw     fvw  vssa pwl(0 {pre_d*vdd} {t0 + 0.5*tcyc} {pre_d*vdd} {t0 + 0.5*tcyc + 0.5n} 0)
xfv0     fv0  fvw  forced_frame k=0  code={fd0} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv1     fv1  fv0  forced_frame k=1  code={fd1} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv2     fv2  fv1  forced_frame k=2  code={fd2} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv3     fv3  fv2  forced_frame k=3  code={fd3} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv4     fv4  fv3  forced_frame k=4  code={fd4} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv5     fv5  fv4  forced_frame k=5  code={fd5} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv6     fv6  fv5  forced_frame k=6  code={fd6} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv7     fv7  fv6  forced_frame k=7  code={fd7} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv8     fv8  fv7  forced_frame k=8  code={fd8} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv9     fv9  fv8  forced_frame k=9  code={fd9} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv10    fv10 fv9  forced_frame k=10 code={fd10} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv11    fv11 fv10 forced_frame k=11 code={fd11} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv12    fv12 fv11 forced_frame k=12 code={fd12} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv13    fv13 fv12 forced_frame k=13 code={fd13} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv14    fv14 fv13 forced_frame k=14 code={fd14} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv15    fv15 fv14 forced_frame k=15 code={fd15} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv16    fv16 fv15 forced_frame k=16 code={fd16} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv17    fv17 fv16 forced_frame k=17 code={fd17} tcyc={tcyc} t0={t0} vdd_level={vdd}
xfv18    fv18 fv17 forced_frame k=18 code={fd18} tcyc={tcyc} t0={t0} vdd_level={vdd}
rwfv     fv18 force_val 1k

* Breakpoints every 0.25 ns over the first 3 ns after each clock edge, where
* the strobe, the decision and the word change, and every nanosecond from 6
* to 19 ns after each rising edge, where the gap ends at every corner. Steps
* of 0.3 to 4 ns across either place let Newton land a latch in its other
* state (word, release and DAC latches; design failures note); the
* tolerance bench checks the figures against a run with tighter settings.
vcomb    comb 0 pwl(0 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 2.25n 0 2.5n 0 2.75n 0 3n 0
+        6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0 18n 0 19n 0
+        {tcyc/2} 0 {tcyc/2 + 0.25n} 0 {tcyc/2 + 0.5n} 0 {tcyc/2 + 0.75n} 0 {tcyc/2 + 1n} 0 {tcyc/2 + 1.25n} 0
+        {tcyc/2 + 1.5n} 0 {tcyc/2 + 1.75n} 0 {tcyc/2 + 2n} 0 {tcyc/2 + 2.25n} 0 {tcyc/2 + 2.5n} 0 {tcyc/2 + 2.75n} 0 {tcyc/2 + 3n} 0 {tcyc} 0) td=0 r=0
rcomb    comb 0 1meg

* ----------------------------------------------------------------------------
* Input, 1 kOhm per side, changed one cycle before set A samples it
* ----------------------------------------------------------------------------
.param ti = {t0 - tcyc}
vinp  vinp_src 0 pwl(0 {0.8 + vin0/2}
+ {ti + 1*frame}   {0.8 + vin0/2} {ti + 1*frame + 5n}  {0.8 + vin1/2}
+ {ti + 2*frame}   {0.8 + vin1/2} {ti + 2*frame + 5n}  {0.8 + vin2/2}
+ {ti + 3*frame}   {0.8 + vin2/2} {ti + 3*frame + 5n}  {0.8 + vin3/2}
+ {ti + 4*frame}   {0.8 + vin3/2} {ti + 4*frame + 5n}  {0.8 + vin4/2}
+ {ti + 5*frame}   {0.8 + vin4/2} {ti + 5*frame + 5n}  {0.8 + vin5/2}
+ {ti + 6*frame}   {0.8 + vin5/2} {ti + 6*frame + 5n}  {0.8 + vin6/2}
+ {ti + 7*frame}   {0.8 + vin6/2} {ti + 7*frame + 5n}  {0.8 + vin7/2}
+ {ti + 8*frame}   {0.8 + vin7/2} {ti + 8*frame + 5n}  {0.8 + vin8/2}
+ {ti + 9*frame}   {0.8 + vin8/2} {ti + 9*frame + 5n}  {0.8 + vin9/2}
+ {ti + 10*frame}  {0.8 + vin9/2} {ti + 10*frame + 5n} {0.8 + vin10/2}
+ {ti + 11*frame}  {0.8 + vin10/2} {ti + 11*frame + 5n} {0.8 + vin11/2}
+ {ti + 12*frame}  {0.8 + vin11/2} {ti + 12*frame + 5n} {0.8 + vin12/2}
+ {ti + 13*frame}  {0.8 + vin12/2} {ti + 13*frame + 5n} {0.8 + vin13/2}
+ {ti + 14*frame}  {0.8 + vin13/2} {ti + 14*frame + 5n} {0.8 + vin14/2}
+ {ti + 15*frame}  {0.8 + vin14/2} {ti + 15*frame + 5n} {0.8 + vin15/2}
+ {ti + 16*frame}  {0.8 + vin15/2} {ti + 16*frame + 5n} {0.8 + vin16/2}
+ {ti + 17*frame}  {0.8 + vin16/2} {ti + 17*frame + 5n} {0.8 + vin17/2}
+ {ti + 18*frame}  {0.8 + vin17/2} {ti + 18*frame + 5n} {0.8 + vin18/2})
vinn  vinn_src 0 pwl(0 {0.8 - vin0/2}
+ {ti + 1*frame}   {0.8 - vin0/2} {ti + 1*frame + 5n}  {0.8 - vin1/2}
+ {ti + 2*frame}   {0.8 - vin1/2} {ti + 2*frame + 5n}  {0.8 - vin2/2}
+ {ti + 3*frame}   {0.8 - vin2/2} {ti + 3*frame + 5n}  {0.8 - vin3/2}
+ {ti + 4*frame}   {0.8 - vin3/2} {ti + 4*frame + 5n}  {0.8 - vin4/2}
+ {ti + 5*frame}   {0.8 - vin4/2} {ti + 5*frame + 5n}  {0.8 - vin5/2}
+ {ti + 6*frame}   {0.8 - vin5/2} {ti + 6*frame + 5n}  {0.8 - vin6/2}
+ {ti + 7*frame}   {0.8 - vin6/2} {ti + 7*frame + 5n}  {0.8 - vin7/2}
+ {ti + 8*frame}   {0.8 - vin7/2} {ti + 8*frame + 5n}  {0.8 - vin8/2}
+ {ti + 9*frame}   {0.8 - vin8/2} {ti + 9*frame + 5n}  {0.8 - vin9/2}
+ {ti + 10*frame}  {0.8 - vin9/2} {ti + 10*frame + 5n} {0.8 - vin10/2}
+ {ti + 11*frame}  {0.8 - vin10/2} {ti + 11*frame + 5n} {0.8 - vin11/2}
+ {ti + 12*frame}  {0.8 - vin11/2} {ti + 12*frame + 5n} {0.8 - vin12/2}
+ {ti + 13*frame}  {0.8 - vin12/2} {ti + 13*frame + 5n} {0.8 - vin13/2}
+ {ti + 14*frame}  {0.8 - vin13/2} {ti + 14*frame + 5n} {0.8 - vin14/2}
+ {ti + 15*frame}  {0.8 - vin14/2} {ti + 15*frame + 5n} {0.8 - vin15/2}
+ {ti + 16*frame}  {0.8 - vin15/2} {ti + 16*frame + 5n} {0.8 - vin16/2}
+ {ti + 17*frame}  {0.8 - vin16/2} {ti + 17*frame + 5n} {0.8 - vin17/2}
+ {ti + 18*frame}  {0.8 - vin17/2} {ti + 18*frame + 5n} {0.8 - vin18/2})
rinp  vinp_src vinp 1k
rinn  vinn_src vinn 1k

* ----------------------------------------------------------------------------
* Converter's analog top, word from the sources above
* ----------------------------------------------------------------------------
xdut     vinp vinn vrefp vrefn clk w_amp w_in w_zero w_xfer
+        force_en force_val fast_bias d vdda vssa anorad

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu trtol=1
save xdut.xstage.outp xdut.xstage.outn xdut.vcm
let run = floor(@vpar_run[dc] + 0.5)
let tc = @vpar_tcyc[dc]
let fb = floor(@vpar_fast[dc] + 0.5)
let nf = floor(@vpar_frames[dc] + 0.5)
let fr = 4*tc
let start = fr*ceil(4e-6/fr)
if start < 2*fr
  let start = 2*fr
end
let stop = start + nf*fr + tc
let tmax = tc/25
if tmax > 20e-9
  let tmax = 20e-9
end
tran 0.5n $&stop 0 $&tmax
let diff = v(xdut.xstage.outp) - v(xdut.xstage.outn)
let twin = 250e-9
if fb = 1
  let twin = 100e-9
end

* settle frames: end of cycles 0 to 3, extremes from twin to the end; a run
* that starts inside the swing frames has none
let first = floor(@vpar_first[dc] + 0.5)
let kswing = 0
if first = 0
  let kswing = 4
  let k = 0
  while k < 4
    let c = 0
    while c < 4
      let tstart = start + (4*k + c)*tc
      let tend = tstart + tc
      let ta = tstart + twin
      meas tran endv find diff at=$&tend
      meas tran hi max diff from=$&ta to=$&tend
      meas tran lo min diff from=$&ta to=$&tend
      echo "settle_raw run $&run frame $&k cycle $&c end $&endv high $&hi low $&lo"
      let c = c + 1
    end
    let k = k + 1
  end
end

* swing frames: residue at the end of cycle 2, numbered in the list above
let k = kswing
while k < nf
  let tend = start + (4*k + 3)*tc
  let listed = k + first
  meas tran sv find diff at=$&tend
  echo "swing_raw frame $&listed end $&sv"
  let k = k + 1
end

* output common mode at the clock edge that ends the last frame, after
* every frame of the run (design review L9)
let outcm = (v(xdut.xstage.outp) + v(xdut.xstage.outn))/2
let tlast = start + nf*fr
meas tran cm_last find outcm at=$&tlast
meas tran vcm_last find v(xdut.vcm) at=$&tlast
echo "settle_cm run $&run out_cm $&cm_last vcm $&vcm_last"

if @vpar_trace[dc] > 0.5
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata settle.dat diff
end
.endc

.end
