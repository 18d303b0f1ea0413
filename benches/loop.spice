Anorad loop bench: differential and common-mode loop gain of the stage
* ----------------------------------------------------------------------------
* loop.spice    Phase margins from .ac in the residue, transfer and clock-0 holds
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------------
* The stage is held in the configuration under test by static levels on its
* phase pins, those that the phases block holds when the clock stops low in
* that configuration, and .ac then measures both loops around its operating
* point. The sampled plates and the switched-capacitor CMFB have no DC
* operating point, so the loop bench's netlist adds DC paths inside the
* stage (scripts/loop_bench.tcl): 10 GOhm from each output to its summing
* node, 1 GOhm from each summing node to vcmi less a tenth of vcm - vcmi,
* which leaves the summing nodes at vcmi with the outputs at vcm, and a
* servo that holds the output common mode at vcm through 1 GOhm into the
* CMFB node. Each path has 1 GH in series, so it closes at DC and is open
* (6e13 Ohm and more) at every frequency of the sweeps.
*
* Differential: a current into the summing nodes gives H = vd/i. Far below
* crossover T is large and H is the ideal k/(j w), with k = -1/C of the
* feedback capacitance, which the lowest point gives; T = H/(Hinf - H).
* Common mode: a current into each output gives Hcm = Zcm/(1 + Tcm), and the
* load Zcm is taken as a capacitance from the highest point, 96 MHz.
* Each sweep takes 16 points an octave, so a crossover lies within a
* sixteenth of an octave of a point on either side.
*
* config 0  residue: set A amplifies with D forced to 1, set B samples
* config 1  transfer: set A holds zero with all three capacitors in feedback
* config 2  clock 0: set B amplifies with D forced to 1, set A samples the
*           input, so nothing but set B loads the output
.param config  = 0
.param fastbit = 0
.param run     = 0

* One run measures one configuration at one bias. The loop bench's command
* runs all six: configurations 0, 1 and 2 at the 10-bit bias (runs 0 to 2)
* and at the fast bias (runs 3 to 5).
vpar_run     par_run     0 {run}
vpar_config  par_config  0 {config}
vpar_fast    par_fast    0 {fastbit}

* ----------------------------------------------------------------------------
* Supplies, reference, input
* ----------------------------------------------------------------------------
vdda     vdda 0 {vdd}
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vinp     vinp_src 0 0.8
rinp     vinp_src vinp 1k
vinn     vinn_src 0 0.8
rinn     vinn_src vinn 1k

* ----------------------------------------------------------------------------
* Static phase levels, each through 1 kOhm
* ----------------------------------------------------------------------------
* The levels of the phases block's outputs with the clock stopped low after
* the configuration's word (transient runs of the tone bench that this one
* replaced, tt): the strobe, sum_rst and the CMFB's refresh phase are the
* same in all three; set A's capacitors and the DAC select follow the
* configuration. The decision latch is open with D forced to 1, which the
* held word forces in configurations 0 and 2 and which configuration 1,
* with the DAC select off, does not use.
.param is0 = {config = 0 ? 1 : 0}
.param is1 = {config = 1 ? 1 : 0}
.param is2 = {config = 2 ? 1 : 0}
.subckt level out value=0
vlevel src 0 {value}
rlevel src out 1k
.ends level

xl_a_top_s a_top_s   level value={is2*vdd}
xl_b_top_s b_top_s   level value={(1 - is2)*vdd}
xl_a_amp   a_amp     level value={(1 - is2)*vdd}
xl_b_amp   b_amp     level value={is2*vdd}
xl_a_c1o   a_c1o     level value={is1*vdd}
xl_a_c2o   a_c2o     level value={(1 - is2)*vdd}
xl_a_in    a_in      level value={is2*vdd}
xl_a_zero  a_zero    level value=0
xl_a_dac   a_dac     level value={is0*vdd}
xl_sum_rst sum_rst   level value=0
xl_dlat    dlat      level value={vdd}
xl_strobe  strobe    level value=0
xl_fen     force_en  level value={vdd}
xl_fval    force_val level value={vdd}
xl_cmref   cmref     level value={vdd}
xl_cmref_b cmref_b   level value=0
xl_cmout   cmout     level value=0
xl_cmout_b cmout_b   level value={vdd}
xl_fast    fast      level value={fastbit*vdd}

* ----------------------------------------------------------------------------
* Stage and bias
* ----------------------------------------------------------------------------
xbias    vrefp vrefn vcm vcmi ibp ibn fast vdda vssa bias
xstage   vinp vinn vrefp vrefn vcm vcmi ibp ibn
+        strobe force_en force_val sum_rst dlat a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+        cmref cmref_b cmout cmout_b d done vdda vssa stage

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* into sum_p and out of sum_n, then into each output; the second sweep
* swaps the two on
idiff    xstage.sum_n xstage.sum_p dc 0 ac 1
icmp     0 xstage.outp dc 0 ac 0
icmn     0 xstage.outn dc 0 ac 0

.options rshunt=1e12

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
let run = floor(@vpar_run[dc] + 0.5)
let cf = floor(@vpar_config[dc] + 0.5)
let fb = floor(@vpar_fast[dc] + 0.5)

* operating point: outputs against vcm, summing nodes against vcmi
op
let out_cm = (v(xstage.outp) + v(xstage.outn))/2
let out_diff = v(xstage.outp) - v(xstage.outn)
let sum_cm = (v(xstage.sum_p) + v(xstage.sum_n))/2
let vcm_op = v(vcm)
let vcmi_op = v(vcmi)
echo "loop_bias run $&run config $&cf fast $&fb out_cm $&out_cm out_diff $&out_diff sum_cm $&sum_cm vcm $&vcm_op vcmi $&vcmi_op"

* differential, 10 kHz to 400 MHz, and common mode, 375 kHz to 96 MHz:
* frequency, real and imaginary part per unit current, for the bench's
* command
set wr_singlescale
set wr_vecnames
option numdgt=7
ac oct 16 10k 400meg
let vd = v(xstage.outp) - v(xstage.outn)
wrdata loop_diff.dat vd
alter @idiff[acmag]=0
alter @icmp[acmag]=1
alter @icmn[acmag]=1
ac oct 16 375k 96meg
let vc = (v(xstage.outp) + v(xstage.outn))/2
wrdata loop_cm.dat vc
.endc

.end
