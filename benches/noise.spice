Anorad noise bench: sampled noise of the stage from .noise
* ----------------------------------------------------------------------------
* noise.spice    Input sampling and residue noise of the stage
* ----------------------------------------------------------------------------

.include ../cells/anorad.spice

* ----------------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the stage is held static in the
* two phases whose noise is sampled, and .noise integrates each over 1 kHz to
* 10 GHz. The integrated noise is what the opening switch samples, because
* every band that matters ends well below 10 GHz and the sampled plates
* see no other path.
*
* 1  set A samples the input (C1 and C2 on vinp and vinn, top plates at
*    vcmi): the noise across its capacitors, both sides in difference
* 2  set A amplifies with C1 on the reference and C2 and C3 in feedback, set
*    B samples the output: the differential output, which holds the OTA's
*    and the switches' noise and the kT/C of set B
*
* The sampled plates and the switched-capacitor CMFB have no DC operating
* point. The model bench's netlist therefore adds, inside the stage, 10 GOhm
* from each output to its summing node, 1 GOhm from each summing node to
* vcmi and a servo of the output common mode through 1 GOhm into the CMFB
* node, all noiseless, and the run takes rshunt = 1e12. None of them moves
* the noise above 1 kHz.

* ----------------------------------------------------------------------------
* Supplies, reference, input
* ----------------------------------------------------------------------------
vdda     vdda 0 {vdd}
vssa     vssa 0 0
vrefp    vrefp_src 0 1.1
rrefp    vrefp_src vrefp 100
vrefn    vrefn_src 0 0.5
rrefn    vrefn_src vrefn 100
vinp     vinp_src 0 0.8 ac 1
rinp     vinp_src vinp 1k
vinn     vinn_src 0 0.8
rinn     vinn_src vinn 1k

* ----------------------------------------------------------------------------
* Static phase levels, each through 1 kOhm
* ----------------------------------------------------------------------------
.param in_phase = 0
vpar_phase par_phase 0 {in_phase}
.subckt level out value=0
vlevel src 0 {value}
rlevel src out 1k
.ends level

xl_a_top_s a_top_s level value={in_phase*vdd}
xl_b_top_s b_top_s level value={(1 - in_phase)*vdd}
xl_a_amp   a_amp   level value={(1 - in_phase)*vdd}
xl_b_amp   b_amp   level value={in_phase*vdd}
xl_a_c1o   a_c1o   level value=0
xl_a_c2o   a_c2o   level value={(1 - in_phase)*vdd}
xl_a_in    a_in    level value={in_phase*vdd}
xl_a_zero  a_zero  level value=0
xl_a_dac   a_dac   level value={(1 - in_phase)*vdd}
xl_sum_rst sum_rst level value=0
xl_dlat    dlat    level value={vdd}
xl_strobe  strobe  level value=0
xl_fen     force_en  level value={vdd}
xl_fval    force_val level value={vdd}
xl_cmref   cmref   level value={vdd}
xl_cmref_b cmref_b level value=0
xl_cmout   cmout   level value=0
xl_cmout_b cmout_b level value={vdd}
xl_fast    fast    level value=0

* ----------------------------------------------------------------------------
* Stage and bias
* ----------------------------------------------------------------------------
xbias    vrefp vrefn vcm vcmi ibp ibn fast vdda vssa bias
xstage   vinp vinn vrefp vrefn vcm vcmi ibp ibn
+        strobe force_en force_val sum_rst dlat a_top_s b_top_s a_amp b_amp a_c1o a_c2o a_in a_zero a_dac
+        cmref cmref_b cmout cmout_b d done vdda vssa stage

* charge noise across set A's capacitors, p side less n side
bplates  plates 0 v = v(xstage.b1p_a) - v(xstage.tp_a) - v(xstage.b1n_a) + v(xstage.tn_a)
rplates  plates 0 1meg noisy=0

.options rshunt=1e12

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
let phase = @vpar_phase[dc]

* operating point, which the model bench checks
op
let out_cm = (v(xstage.outp) + v(xstage.outn))/2 - v(vcm)
let out_diff = v(xstage.outp) - v(xstage.outn)
let sum_cm = (v(xstage.sum_p) + v(xstage.sum_n))/2 - v(vcmi)
echo "noise_op phase $&phase out_cm $&out_cm out_diff $&out_diff sum_cm $&sum_cm"

if phase > 0.5
  noise v(plates) vinp dec 20 1k 10g
  setplot noise2
  let sampled_uv = onoise_total*1e6
  echo "noise_sampled_uv $&sampled_uv"
else
  noise v(xstage.outp, xstage.outn) vinp dec 20 1k 10g
  setplot noise2
  let residue_uv = onoise_total*1e6
  echo "noise_residue_uv $&residue_uv"
end
.endc

.end
