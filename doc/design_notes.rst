Design notes
============

1 Frame and switching
---------------------

The stage follows the architecture, with the changes listed in section 2.
Set A amplifies in odd clocks and set B in even ones, in every frame. Set A
samples the input (or the zero input during calibration) in clock 0 while
set B amplifies the residue left by clock 15, transfers it in clock 1, and
from then on the two sets alternate. The decisions of clocks 13 to 0 are
ignored, and those clocks carry residues that stay in range, so the OTA is
always in a residue or transfer configuration and no capacitor is ever
reset.

Each clock edge runs the same sequence in the phases block. The sampling
set's top plates open first, the comparator is strobed, and the amplifying
set stays in feedback until the comparator reports a decision or a time-out
of about 10 ns has passed. Then the amplifying set's switches open, the
summing nodes are held at vcmi, the refresh capacitors of the CMFB meet the
outputs, and the decision passes to the DAC. After a gap set by a poly RC
the new configuration closes. The timing bench prints these intervals, and
the table gives them for the schematic (`signoff sim` of the timing bench at
each corner named).

.. list-table:: Decision and release times, 4 MHz clock, 1 mV input
   :header-rows: 1

   * - Corner
     - Strobe to decision
     - Decision to release
     - Gap
   * - tt
     - 0.76 ns
     - 0.57 ns
     - 8.8 ns
   * - ss_hot
     - 1.11 ns
     - 0.89 ns
     - 12.8 ns
   * - ss_cold
     - 1.24 ns
     - 1.12 ns
     - 13.0 ns

2 Departures from the plan
--------------------------

Each change to the planned architecture is given below with its reason.

.. list-table:: Changes to the planned architecture
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - No set is reset. Clocks 13 to 0 go on amplifying residues, and set A
       samples the input in clock 0 while set B amplifies.
     - The planned reset needs bottom-plate switches to vcm at 0.8 V, the
       weakest point of any switch at ss and -40 C, and one more switch on
       every plate. Without it every clock is a residue
       or transfer configuration. Clock 0 has the lightest load, because
       nothing samples the output, and the loop bench measures it.
   * - Set B's C2 is wired to the output.
     - It is on the output in every clock, sampling or amplifying.
   * - The word has seven bits (set A amplifies, input, zero, transfer,
       force enable, force value, fast), and the phases block holds only
       the first in a latch.
     - Input, zero and transfer are held by the controller for two words,
       and each gate that uses them is masked by the held bit in the clock
       where they change. The force bits act at the strobe.
   * - A forced decision is set in the comparator's output latch at the
       strobe.
     - The latch then holds it for the whole clock, and no word bit has to
       cover a phase that spans a falling edge.
   * - The decision reaches the DAC through a latch that is open only in
       the gap, and the controller reads that latch on the falling edge.
     - The amplifying set keeps its reference until its plates are free,
       and the DAC and the controller always use the same value.
   * - The summing nodes are held at vcmi in the gap.
     - The comparator's kick and the old set's switching leave charge on
       the summing nodes, which the next residue would carry (design
       failures note).
   * - The CMFB has ten sense and five refresh units per side, and its
       controlled sources carry 2 of the 3 I_ref at the top of each branch.
     - After power-up or an overload the output common mode recovers by
       about a sixth in every clock, and a few percent of error in the other
       branch currents moves the common mode by only a few millivolts.
   * - The fast pin triples the two reference currents in the bias block
       (the plan doubles them), and the OTA has no fast pin. Every OTA
       device but the input pair is 1.5 times the width that the doubled
       currents were sized for.
     - Every OTA current, its cascode bias branches included, scales with
       I_ref. On the drawn stage doubled currents left fast mode at 0.93 %
       of settling error at ss_cold against 0.2 %, because the wiring
       added about 320 fF to each output (design failures note, section 5).
       The wider devices keep the fast-mode current densities, and so the
       swing, of the doubled design, and 10-bit mode runs at two thirds of
       them.
   * - vcmi is four fifths of vrefn, from a res_high_po divider with 4.2 pF.
     - No device voltage holds 0.35 to 0.45 V over the corners.
   * - The signal switches (input, capacitor-to-output and C3) are low-Vt
       transmission gates, not gates with a bootstrapped NMOS (design
       review R3).
     - The plan expected a band near 0.8 V where even low-Vt gates are off
       at ss and -40 C. The switch bench at ss_cold reads 1,506 Ohm worst
       at w = 4 (0.85 V), so the low-Vt gate conducts across the range, and
       the settle rows at ss_cold hold with it (design failures note,
       third cut). The bootstrapped gates took a third of the device
       evaluation of every bench with the stage.
   * - The non-overlap gap and the time-out come from poly RC delays.
     - The kit's dlygate cells fail BSIM parameter checks at ss and -40 C.
   * - Calibration averages 128 pairs for bit 1, 64 for bit 2, 32 for
       bit 3 and 16 for bits 4 to 8.
     - Bit 1 carries the full sampled noise (design review S1). One 10-bit
       calibration takes 608 frames, 6.1 ms at 1.6 MHz.

3 Control word
--------------

The controller launches one word per clock on the falling edge before it.
The table lists the bits.

.. list-table:: Control word
   :header-rows: 1

   * - Bit
     - Name
     - Meaning
   * - 0
     - amp
     - set A amplifies (held by the phases block in the gap)
   * - 1
     - in
     - set A samples the input, words 0 and 1 of a conversion frame
   * - 2
     - zero
     - set A samples the zero input, words 0 and 1 of a calibration frame
   * - 3
     - xfer
     - set A transfers, words 1 and 2
   * - 4, 5
     - force_en, force_val
     - decision forced at the strobe of this clock
   * - 6
     - fast
     - fast-mode bias

4 Simulation settings
---------------------

Every transient bench runs with KLU and trtol = 1. With the relaxed value
of 7 the solver took steps of 0.3 ns across clock edges and, about once in
a few hundred clocks, landed a latch in its other state with no input
change (design failures note). With trtol = 1 the same happened to the word
latch where the gap ends and to the DAC latch at a rising edge, so every
bench that runs the phases block adds breakpoints every 0.25 ns over the
first 3 ns after each clock edge and every nanosecond from 6 to 19 ns after
each rising edge. The tolerance bench (`make tolerance`) reruns one frame
of each mode with tolerances ten times tighter and checks that no cycle
adds more than 0.2 mV to the difference of the two runs' residues, the
difference that a cycle inherits being carried on at each set's gain as
fitted to the differences themselves, and that no decision of the frame
changes (strobe 0, which reads the residue left before the frame, is not
compared).

The command benches (convert, settle, loop, offset, model) run each setting
as its own ngspice process, and every process holds one of as many run
slots as the machine has cores, in a folder that all benches of the run
share (scripts/bench_runs.tcl). The bench that started first is served
first, because it has the least of its 15 minutes left; among benches that
started in the same 30 s, the one with the most runs still to start, so
that the settle bench is not queued behind the offset samples that signoff
starts in the same second; each bench posts that request as its command
starts, before it writes its decks. A bench may
take up to five slots (settle), four (convert), three (loop) or one (an
offset sample). Without the slots, signoff's one bench a core and two processes a
bench kept up to twice as many processes as cores going, and the convert
bench at tt passed its 15 minutes in the CI run of bae9ba7 (design failures
note, section 6). The convert bench runs five inputs in each mode (both
ends, zero and 0.12 V either side) in two processes of three and two
frames. Its cost is device evaluation: in one 10-bit clock at tt
the solver takes 1,924 Newton iterations, 730 of them in the 3.5 ns after
the rising edge (strobe, decision, release), 538 from 10 to 22 ns (the end
of the gap) and 367 in the 4 ns after the falling edge (runs of the convert
deck stopped at points of one clock, schematic, third cut), and the phases
block takes about half of each iteration's device evaluation (design
failures note). trtol and itl4 do not set that count: trtol 7 and itl4
40 gave the same iterations as the bench's settings in one fast-mode frame
at tt, while reltol 2e-3 took 23 % of them off (hand runs, extracted,
design failures note, section 6). The convert deck runs at reltol 2e-3,
which the tolerance bench's run at reltol 1e-4 confirms at tt and ss_cold;
the other decks keep reltol 1e-3, because their figures are residues and
margins read to fractions of a millivolt or a degree. Where a corner draws
no mismatch the capacitor array's 563 MIM units are merged into one
instance for each pair of terminals, which is the same circuit; a mismatch
sample keeps every unit and its draw (pending list, bench_margin).

The loop bench holds the stage in each configuration by static levels on
its phase pins, those that the phases block holds with the clock stopped
low after the configuration's word, and measures both loops by .ac. The
sampled plates and the switched-capacitor CMFB have no DC operating point,
so DC paths inside the stage set one: 10 GOhm from each output to its
summing node, 1 GOhm from each summing node to vcmi less a tenth of
vcm - vcmi, and a servo of the output common mode to vcm through 1 GOhm
into the CMFB node, each closed at DC and opened at the sweeps'
frequencies by 1 GH in series (6e13 Ohm at 10 kHz). A current into the summing nodes gives H = vd/i, whose lowest
point (10 kHz, far below crossover) gives the feedback capacitance, and
T = H/(Hinf - H); a current into each output gives Hcm = Zcm/(1 + Tcm),
with Zcm a capacitance from the 96 MHz point. The sweeps take 16 points an
octave. The bench took 25 s at tt run alone (`signoff sim`, extracted,
tree of commit bc83dfd), where its transient with tones took about 7.5 run
minutes a corner in the CI run of 21c67f7, and its differential margins
read within 1.3 degrees of the tone bench's (design failures note,
section 6). Its
operating point has the outputs at vcm, so the output common-mode error
(design review L9) is read by the settle bench, at the end of each of its
runs.

Decks rerun by hand outside signoff must read signoff's own start-up file
(SPICE_USERINIT_DIR set to build/signoff/NAME/spice): without its
ngbehavior=hsa the loop deck's output common mode read 0.754 V against
0.795 V in the sign-off run of the same deck (second cut, tt).

5 Drawn stage
-------------

The stage without its bias is drawn by the Magic Tcl scripts in layout/.
Every device comes from the kit's generators, placed and wired by explicit
coordinates. The capacitor array holds both sets, 356 units of 2 x 2 um, as
36 columns of 11 rows and three dummy columns inside a ring of dummy units
tied to vssa. Each column holds one group of one set, so it shares one
bottom-plate net on met5 and one top-plate net on met4. Each top plate has a
block of nine columns, C1 and C2 interleaved about one centroid and C3 last,
so that every bottom-plate track couples to its own top plate in the column
on its right and C1 and C2 gain alike; the n blocks repeat the p blocks
twenty columns to the right, so that every coupling of a p plate has its n
image. The buses below the array span its width with a vssa line between
every two, and the four top plates leave from their buses beside the stage's
axis. A first array ordered only for centroids gave the extracted stage a
residue offset of 4 mV a clock (design failures note, section 5). The OTA's
matched devices are interdigitated (input pair ABBAABBA, folding sinks about
a common centroid), and the comparator's pairs are drawn ABBA, then
mirrored. The summing nodes, top plates and outputs are routed as mirror
pairs about the stage's axis, each output between quiet reference tracks,
and the OTA's inputs and outputs keep free tracks beside them.

The table gives the drawn stage's figures from `signoff run
signoff/stage.toml` and `signoff extract` (extracted, CI run of 84ec98d for
the area, extraction of 383d868 for the wiring, the same array); the
wiring figures sum every extracted capacitor on the net.

.. list-table:: Drawn stage
   :header-rows: 1
   :widths: 40 30

   * - Figure
     - Value
   * - Area
     - 64,709 um2
   * - DRC (KLayout kit deck, Magic full rules)
     - no error
   * - LVS (netgen)
     - match
   * - Extracted wiring on each output, top plate, summing node
     - 336 to 337 fF, 159 to 167 fF, 47 fF

The drawn wiring is several times the schematic's former estimates, and the
long runs between the upright OTA, the switch row and the array dominate it
(design failures note). Fast mode therefore triples the OTA's currents
(section 2). The extracted stage remembers a little of the residue that the
output held when a set sampled: the settle bench's priming frames read it as
0.22 mV at ss_cold and 0.25 mV at ss_hot (history_mv, local sign-off run of
the working tree of 5faf478), against 1.8 mV with the first array.

The converter's configuration simulates this extracted stage in the settle,
offset, loop and convert benches, with the bias and phases blocks and the
kit's standard cells from their schematics. An extracted run costs about
40 % more than a schematic one: the flat netlist holds 294 transistors
(every finger on its own) against 160, and 1,770 coupling capacitors.

6 Model and its benches
-----------------------

The real-number model (model/anorad_model.sv) follows the stage's
equations: each set's residue from its capacitors C1, C2 and C3 with the
reference on C1, the OTA's finite gain through the feedback factor and its
offset, settling by slew and then a single pole from the previous output,
the comparator's threshold, an output limit, and gaussian noise added to
every sample. Its parameters come from a file written at the same corner
and sample in the same run.

The model bench characterises each sample on its own netlist. The settle
deck's 10-bit run, on five frames of the model bench's own inputs and
forced decisions, gives the residue of each set at every clock edge; a fit
of each set's residue against its held value and its decision's sign gives
C1/(C2 + C3) and (C1 + C2)/(C2 + C3), and with C2 held at its 43 drawn
units the three capacitors and the offset. The OTA's finite gain and the
summing node's parasitic stay inside these effective values. The steepest
part of the largest step gives the slew rate and the decay of its tail the
pole. Two .noise runs of the stage held static give the sampled noise
(datasheet, section 5). The calibration and a 4,096-point sine at
-1 dBFS then run through the controller and the model in Icarus, and a ramp
of 1.5 million conversions, 10 % past full scale, through the model's fast
path in Verilator with the calibrated weights; scripts/density.tcl and
scripts/spectrum.tcl read the codes.

The convert bench fits the same model to its own bit-cycle trace, cycle by
cycle, and converts its inputs with nominal weights for agree_lsb; a cycle
more than 20 mV off the fit is printed as a residue jump and left out.
