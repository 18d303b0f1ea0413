Design review
=============

The plan was reviewed before design by readers who had no part in it, then
again after the first cut and after the plan was changed. Each finding below
was shown on a concrete case. The tables give the case, its severity, the
fix taken and the test or run that covers it, with its state on the
schematic.

1 Review of the plan
--------------------

The first table holds the findings on the plan itself.

.. list-table:: Findings and their tests
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - R1
     - With zero input and D(k) forced, the back end reads a fixed residue
       with no noise to spread it, so averaging 16 conversions gains nothing
       and W(8) reads 12.875 against 12.0 to 12.2.
     - serious
     - Calibration frames keep deciding through every spare clock up to
       n = 14 (k + 2 extra decisions for even k, k + 1 for odd k), with
       8 fractional bits past bit 12.
     - Calibration on the model with 1 % unit mismatch, seeds 1 to 6, OTA
       gain 500 and 1e6 (`make test`): every weight of bits 1 to 8 within
       0.067 unit of the true one after one common scale fitted over those
       bits, and 0.17 to 4.6 units off without it, because the back end's
       nominal bits set the scale (listed misses; pending list,
       calibration_scale).
   * - R2
     - The DNL row has a floor of about 0.5 LSB, and 32 hits per code add
       0.2 LSB of statistical error.
     - serious
     - Ramp code-density test with at least 1,024 hits per code on the
       model.
     - dnl row, model bench: 0.507 to 0.542 LSB over 8 mismatch samples at
       ss_cold and ss_hot (CI run of f72e1cd, model on the extracted stage).
   * - R3
     - Plain transmission gates are off between about 0.65 and 1.2 V at ss
       and -40 C.
     - serious
     - Every switch whose node crosses that band is a low-Vt transmission
       gate (tgate); fixed low nodes use plain NMOS. The first cut
       bootstrapped these switches, which took a third of the convert
       bench's device evaluation (design failures note).
     - Switch bench at ss_cold (`make switch`, schematic, third cut):
       1,506 Ohm worst at w = 4 and 3,268 Ohm at w = 2 over 0.45 to
       1.15 V, both at 0.85 V. The regular-Vt gate read 13.7 kOhm at 1.1 V
       in the first cut's run of the same bench.
   * - R4
     - An NMOS input pair at 0.8 V leaves 0.1 V across its tail at ss_cold.
     - serious
     - Low-Vt PMOS input pair at vcmi = 0.4 V.
     - The OTA unit benches check the tail and cascode margins at
       ss_cold; the loop bench does not print them yet.
   * - R5
     - The settling budget was made at typical.
     - serious
     - Tail of 8 I_ref (40 uA at tt) sized for ss_cold with res and cap
       high; fast mode doubles I_ref in the bias.
     - settle rows at ss_cold and ss_hot, both polarities and a transfer
       step. Missed in the first sign-off run (2.2 % at ss_hot in 10-bit
       mode), from a CMFB kick inside the window and wrong decisions, not
       from slow settling.
   * - R6
     - The offset bench measured comparator offset minus the OTA offset,
       not comparator offset plus c/G.
     - moderate
     - The bench takes the comparator threshold from the OTA output at the
       strobe and c from the next set's residue at zero held input.
     - offset bench, 30 samples at ss_cold; its arithmetic has known-answer
       tests with offsets of both signs. First run: -20.9 mV worst, the
       comparator's own offset dominating.
   * - R7
     - Phase margin was taken in the residue configuration only; transfer
       has about twice the crossover and hold the lightest load.
     - moderate
     - Each margin is the minimum over residue, transfer and hold.
     - loop bench prints each configuration. The hold is the worst at
       every corner (6.4 deg at ss_cold), as the finding expected.
   * - R8
     - K and X0 were computed from a different weight table.
     - moderate
     - One generator writes the weights, K and X0 for both modes.
     - Generator tests (W(1) = 972.0625, K = 0.54514 and 0.13628) and the
       controller ramp test within 1 LSB.
   * - R9
     - Start-up time with a 100 us ramp measured supply rejection.
     - moderate
     - Time from the end of each ramp; cascoded beta multiplier under
       10 %/V.
     - startup bench (schematic): 2.6 %/V at tt in a `signoff sim` run;
       start-up within 1.95 us at every corner in the first sign-off run.
   * - R10
     - SNDR budget used ideal quantization noise.
     - moderate
     - Thermal noise budget of 250 uV rms at 85 C.
     - sndr row, model bench, with the noise from .noise on the extracted
       stage: 57.76 to 58.55 dB over the same 16 runs, with 141 to 177 uV
       input-referred a sample (CI run of f72e1cd).
   * - R11
     - CI time estimate left out the planted faults.
     - moderate
     - Benches are kept short and timed at landing; the model bench
       characterises once a sample and converts its ramp through the
       model's fast path.
     - Each bench's time is in the README. The fault that moves a model
       figure (a C2 column of set B drawn as dummies) ran the dnl row's 16
       runs in the CI run of f72e1cd; the CPU budget stays open (pending
       list, bench_margin).
   * - S1
     - Bit-1 calibration carries the full 250 uV of sampled noise, so 16
       pairs leave W(1) at 0.14 unit rms against the 0.1 unit the DNL
       budget allows.
     - moderate
     - The controller averages 128 pairs for bit 1, 64 for bit 2, 32 for
       bit 3 and 16 for the rest, which brings each of them near
       0.05 unit. One 10-bit calibration then takes 608 frames (6.1 ms).
     - The calibration test counts 608 frames for every seed (`make
       test`), and the logic bench checks the counts in both modes.

2 Review of the first cut and of the changed plan
-------------------------------------------------

The second table holds the findings on the first cut (L) and on the plan as
changed after it (M). The second cut reworked the frame, the phases block and
the benches (design notes, section 2).

.. list-table:: Findings on the first cut and the changed plan
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - L0
     - The convert bench stepped over whole decisions (0.8 ns steps at
       loose tolerances) and gave different codes with different solvers.
     - serious
     - Default tolerances with trtol = 1 in every transient bench. A make
       target reruns one frame of each mode with tolerances ten times
       tighter and a breakpoint every 0.2 ns for 4 ns after each rising
       edge.
     - `make tolerance` (the tolerance bench) and the convert trace. At
       tt the largest residue difference the tighter run added was
       0.0032 mV, with no decision changed (`make tolerance` at tt,
       schematic, third cut).
   * - L10
     - A latch changed state in one time step with no gate letting it.
     - serious
     - The mechanism was found: with trtol = 7 a single step crossed a
       standard cell's switching and Newton landed the latch in its other
       state. The same happened to the DAC latch at a rising edge with
       trtol = 1 (settle bench at ss_hot). Every bench with running phases
       has breakpoints every 0.25 ns for 3 ns after each clock edge and
       every nanosecond where the gap ends. A real race at the falling edge
       (the strobe gate) was mended as well (design failures note).
     - The convert post script counts every strobe that follows no rising
       edge and every decision change outside a strobe (latch_upsets).
       None in the convert run at tt.
   * - L1
     - The feedback opened while the comparator regenerated.
     - serious
     - The late group opens on the comparator's decision or a 10 ns
       time-out.
     - Timing bench at tt, ss_hot and ss_cold, 1 and 50 mV (design notes,
       section 1).
   * - L2
     - The output latch was said to be set by the precharge.
     - not confirmed
     - The latch listens only while the strobe is high, and a DAC latch
       open only in the gap sits behind it.
     - Timing bench (comparator driven by the phases block's strobe) and
       the convert trace.
   * - L3
     - Nothing showed which decision went wrong.
     - serious
     - The convert bench prints each bit cycle's residue at the clock edge,
       its decision and a WRONG flag past the 21 mV redundancy.
     - Convert trace at tt: no flagged decision.
   * - L4, M3
     - The zero-charge hold put the OTA input near 0.8 V.
     - serious
     - No set is reset and there is no hold; the summing nodes are held at
       vcmi in every gap.
     - Loop bench in every configuration of the frame. No bench prints the
       tail's or the cascodes' saturation margin; the OTA unit benches
       check them at ss_cold.
   * - M1
     - Clock 0 has the lightest load.
     - serious
     - It remains the lightest (set A samples the input), with 0.3 pF on
       each output.
     - Loop bench configuration 2 at every corner.
   * - L5
     - The CMFB refresh kicked the residue mid-phase.
     - moderate
     - Refresh capacitors meet the outputs only in the gap.
     - Settle rows.
   * - L6
     - The settle bench measured a step that the comparator chose.
     - moderate
     - Every decision of the settle bench is forced.
     - Settle rows.
   * - L7
     - Phase margin was interpolated between tones an octave apart.
     - moderate
     - The loop bench sweeps by .ac at 16 points an octave, 10 kHz to
       400 MHz for the differential loop and 375 kHz to 96 MHz for the
       common mode; each crossover is printed beside its margin and must
       lie inside its sweep. Its transient tones, a quarter octave apart,
       came before (design notes, section 4).
     - loop_post tests on a two-pole loop whose crossover lies between
       points, margin and crossover frequency. The .ac margins read within
       1.3 degrees of the tone bench's differential ones at the four
       corners (design failures note, section 6).
   * - L9
     - The output common mode sat 20 to 120 mV from vcm.
     - moderate
     - The CMFB sources ran at a third of an I_ref, a quarter of the
       density of their vbref replica. The tail, fixed and CMFB sources now
       carry 8, 1 and 2 I_ref at the replica's density.
     - The settle bench prints the output common mode's largest distance
       from vcm at the end of its runs (out_cm_error_mv), after every frame
       of the run: 45.9 mV at ss_cold and 52.3 mV at ss_hot (CI run of
       d37d718, extracted), still above the 10 mV asked; open in
       the pending list (cm_offset). The loop bench's transient read 30 to
       52 mV before its tones (schematic, third cut) and 46.2 to 56.4 mV
       on the extracted stage (CI run of 84ec98d); the loop bench now
       holds the outputs at vcm by DC paths. The offset is settled: the
       CMFB's refresh and sense nodes couple to its own clocks unequally in
       the drawn OTA (pending list, cm_offset).
   * - L8, M2
     - The whole-converter bench took 34 to over 60 minutes.
     - serious
     - About half the transistors (second cut), low-Vt transmission gates
       in place of the bootstrapped switches (third cut), one run a mode;
       the settle bench's four runs at once, and the loop and convert
       benches two at a time.
     - CI run of commit a55223b on a clean clone (8 cores, schematic):
       the slowest bench 14.7 minutes (convert at tt, ss_cold and
       ff_cold), convert 14.0 to 14.7 a corner, loop 12.2 to 12.9, settle
       8.7 and 8.9, the whole CI 231 CPU minutes and 30.3 minutes; two other ways of sharing the
       cores failed on the time-out that day. The 15-minute limit and the
       CPU budget are open in the pending list (bench_margin). On the
       extracted stage a convert corner costs about 17 CPU minutes and a
       loop corner 8.5; the benches run two at a time (design failures
       note, section 5).
   * - M4
     - Comparator sigma near 5 mV leaves too little margin.
     - moderate
     - Input pair 24/0.6 um, which sets the offset (the regeneration pairs
       at 4/0.3 um add little), about 2.0 mV sigma in a unit deck of the
       comparator alone at ss_cold.
     - decision_error row in 30 samples: comparator sigma 2.33 mV and
       decision-level error -6.6 to +4.9 mV at ss_cold (CI run of eba1e3d,
       offset bench, schematic); met. The OTA's residue offset (7.1 mV
       sigma) now dominates, and the local run of a261446, with other
       mismatch draws, had one sample of 30 at 12.9 mV. The earlier reading
       of 6.6 mV held a drift of the offset bench's own servo (design
       failures note). On the extracted stage the row reads -10.8 to
       +11.3 mV (CI run of 84ec98d), with the comparator at 2.39 mV sigma
       (`signoff sim` of the offset bench, 30 samples, ss_cold, working
       tree of 5faf478); before the comparator's output
       risers were moved off its strobe riser, two samples of 30 read 12.2
       and 13.8 mV.
   * - L11
     - A power cycle at ss_cold left ystart at 0.6 to 0.8 V and the core
       dead.
     - serious
     - Pull-down current on ystart, overcome by the running core.
     - startup bench power cycles, every corner: restart within 1.32 us
       (CI run of b09934a).
   * - L12
     - Settle rows read as each step's error from the clock edge; end codes
       read as reached within ±0.6 V.
     - minor
     - Rows name window, origin and ramp.
     - README; datasheet, sections 3.1 and 4.
