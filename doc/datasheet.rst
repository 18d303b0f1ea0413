================================================
Anorad: 10-bit cyclic ADC for SKY130, datasheet
================================================

1 Description
=============

Anorad is a 10-bit cyclic analog-to-digital converter macro for sky130A
microcontrollers. It converts one differential input of plus and minus
0.6 V at 100 kS/s from a 1.6 MHz clock, or at 250 kS/s with 8 bits from a
4 MHz clock, on a 1.62 to 1.98 V supply from -40 to 85 C. One residue stage
of gain 1.869 (C1 = C2, C3 = 0.07 C1) resolves one bit per clock with two
capacitor sets that take turns, and a digital weight calibration measures
the weight of every calibrated bit, so that capacitor mismatch and the
OTA's finite gain drop out of the code.

The macro holds the residue stage (drawn), the bias and phases blocks, and
the controller, which is synthesised. The residue of bit k is

    V(k+1) = G (V(k) - (2 D(k) - 1) VR/2),   G = 1.869,   VR = 0.6 V

and the code is round(K (X - X0)) + 2^(N-1), clamped to N bits, with X the
sum of the weights of the bits decided 1.

2 Pins
======

The macro has the pins below. Digital inputs are synchronous to clk except
rst_n, which is asserted asynchronously and released synchronously.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - input, plus and minus 0.6 V differential, common mode 0.8 V
   * - vrefp, vrefn
     - analog in
     - reference, 1.1 V and 0.5 V (0.6 V differential)
   * - clk
     - in
     - 1.6 MHz in 10-bit mode, 4 MHz in fast mode, 45 to 55 % duty
   * - fast
     - in
     - 0 selects 10 bits at 100 kS/s, 1 selects 8 bits at 250 kS/s; taken
       at the start of a frame
   * - cal
     - in
     - a rising edge starts a calibration after the current conversion
   * - rst_n
     - in
     - active low; reloads the nominal weights
   * - code[9:0]
     - out
     - offset binary; in fast mode the 8-bit result is in code[9:2]
   * - eoc
     - out
     - high for one clock when code is new; low during calibration
   * - vdda, vssa
     - supply
     - analog, 1.62 to 1.98 V
   * - vccd, vssd
     - supply
     - digital, 1.62 to 1.98 V

3 Timing
========

3.1 Conversion frame
--------------------

Conversions run back to back, one every 16 clocks. Set A samples the input
in clock 0 and transfers it in clock 1 with a gain of 2/2.07; the sets then
amplify in turn, and the comparator decides bit k at the rising edge of
clock k. Code and eoc change in clock 15 of the same frame, 15 clocks after
the sample.
The two speeds are given in the table below.

.. list-table::
   :header-rows: 1

   * - Mode
     - Clock
     - Bit cycles
     - Frame
     - Rate
   * - 10-bit
     - 1.6 MHz
     - 12
     - 10 us
     - 100 kS/s
   * - fast, 8-bit
     - 4 MHz
     - 9
     - 4 us
     - 250 kS/s

At each rising edge the comparator decides, the amplifying set leaves
feedback, and after a gap the next amplify configuration closes (design
notes, section 1). The specification's settling times, 250 ns in 10-bit
mode and 100 ns in fast mode, count from that closing, which follows the
rising edge by the decision and the gap; the settle rows of section 4
count from the rising edge itself.

3.2 Calibration
---------------

A calibration measures the weights of bits 8 down to 1 in 10-bit mode, and
5 down to 1 in fast mode, with the stage sampling a zero input. Each bit
takes pairs of frames with its decision forced to 0 and to 1, and its weight
is the mean difference of the back end's sums: 128 pairs for bit 1, 64 for
bit 2, 32 for bit 3 and 16 for each bit below. A calibration takes 608
frames in 10-bit mode (6.1 ms at 1.6 MHz) and 512 frames in fast mode
(2.0 ms at 4 MHz), during which eoc stays low. A mode change keeps the
weights, so the converter must be calibrated in the mode in which it is
used.

4 Electrical characteristics
============================

The table below gives every row of the specification with its limit, the
worst figure and where it was read, and the level that was simulated:
"extracted" is the drawn stage's extraction (Magic, coupling capacitance)
with the bias and phases blocks from their schematics, "schematic" a block's
schematic, "model" the real-number model with parameters characterised on
the extracted stage of the same corner and mismatch sample, and "RTL" and
"layout" the controller. The figures come from the sign-off run of
`.ci/run` on a clean clone of commit d37d718 (2026-12-26), run on 8 cores.
The supply is 1.62 V at ss_cold and ss_hot, 1.8 V at tt and 1.98 V at
ff_cold; -40 C at ss_cold and ff_cold, 27 C at tt and 85 C at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 18 12 10

   * - Row
     - Characteristic
     - Limit
     - Figure
     - Worst at
     - Level
   * - settle_10b
     - Residue settling error, 10-bit: decisions forced, worst error from
       250 ns after the clock's rising edge to the end of the phase, in %
       of the largest step
     - at most 0.05 %
     - 0.0227 %
     - ss_cold
     - extracted
   * - settle_fast
     - Residue settling error, fast: decisions forced, worst error from
       100 ns after the clock's rising edge to the end of the phase, in %
       of the largest step
     - at most 0.2 %
     - 0.11279 %
     - ss_cold
     - extracted
   * - swing_fast
     - OTA differential output swing, fast
     - at least 0.62 V
     - 0.5835 V (missed)
     - ss_hot
     - extracted
   * - decision_error
     - Decision-level error, untrimmed, 30 samples
     - within 12 mV
     - -11.1 to +11.6 mV
     - ss_cold
     - extracted
   * - decision_error_stretch
     - Decision-level error, stretch target
     - within 8 mV
     - 11.6 mV (missed, gates nothing)
     - ss_cold
     - extracted
   * - pm_10b
     - OTA phase margin, 10-bit bias, .ac
     - at least 55 deg
     - 71.10 deg
     - ss_cold
     - extracted
   * - pm_fast
     - OTA phase margin, fast bias, .ac
     - at least 55 deg
     - 73.64 deg
     - ff_cold
     - extracted
   * - cm_stability
     - Common-mode loop phase margin, .ac
     - at least 45 deg
     - 90.33 deg
     - ss_cold
     - extracted
   * - supply_current
     - Analog supply current, 10-bit
     - at most 130 uA
     - 91.95 uA
     - tt
     - extracted
   * - convert_typical
     - DC code error, nominal weights
     - at most 3 LSB
     - 3 LSB
     - tt
     - extracted
   * - convert_corners
     - DC code error, every corner
     - at most 4 LSB
     - 4 LSB
     - ff_cold
     - extracted
   * - model_agreement
     - Model against transistors, DC codes
     - at most 2 LSB
     - 1 LSB
     - ss_cold and ff_cold
     - extracted and model
   * - startup_time
     - Bias start-up time, from 0 V and after 2 us and 1 ms off
     - at most 10 us
     - 1.32 us
     - ss_cold
     - schematic
   * - startup_current
     - Reference current after start-up and restart
     - at least 1 uA
     - 3.4975 uA
     - ss_cold
     - schematic
   * - dnl
     - Calibrated DNL, 10-bit, ramp of ±0.66 V, 16 samples
     - at most 0.6 LSB
     - 0.546 LSB (0.508 least)
     - ss_cold sample 3
     - model
   * - sndr
     - SNDR at -1 dBFS, 9.985 kHz, 16 samples
     - at least 56 dB
     - 57.76 dB (58.55 greatest)
     - ss_hot sample 5
     - model
   * - logic_bench
     - Controller bench failures
     - 0
     - 0
     - one run
     - RTL
   * - logic_reset
     - Unknown outputs after reset
     - 0
     - 0
     - one run
     - RTL
   * - flow_violations
     - Routing and antenna violations
     - 0
     - 0
     - slow and fast
     - layout
   * - flow_setup
     - Worst setup slack, 5 % derate
     - at least 0 ns
     - 72.516 ns
     - slow
     - layout
   * - flow_hold
     - Worst hold slack, 5 % derate
     - at least 0 ns
     - 0.099 ns
     - fast
     - layout

Signoff reports the model's rows as met on the schematic, because the
bias block in their netlist is a schematic; the stage that the model bench
characterises is the extracted one. The supply current in fast mode, which
no row judges, was 263.1 uA at tt in the same run (the convert bench's
first fast-mode run, average over its second frame). The model agrees
with the transistors within 1 LSB at every corner, with its parameters
fitted to the convert bench's own bit-cycle trace. The convert bench
converts five inputs in each mode: -0.59, -0.12, +0.0004, +0.12 and
+0.59 V. The phase margins come from .ac around an operating point held
by DC paths inside the stage (design notes, section 4).

5 Noise estimate
================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the model's noise is an estimate from two .noise runs of the
extracted stage, held static in the two phases whose noise is sampled. With
set A sampling the input, the noise across its capacitors (both sides in
difference, 1 kHz to 10 GHz) is the sampled input noise, kT/C with its
switches. With set A amplifying and set B sampling the output, the
differential output noise holds the OTA's and the switches' noise and the
kT/C of set B. The model adds to every sample the input-referred sum
sqrt(sampled^2 + (residue/1.869)^2). The table gives the range over the
eight mismatch samples of each corner in the sign-off run of commit
f72e1cd. The runs of b09934a and 697040c read the same input-referred
range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampled input noise
     - Residue noise at the output
     - Input-referred, a sample
   * - ss_cold (-40 C)
     - 91.3 to 91.6 uV
     - 199.9 to 206.2 uV
     - 140.8 to 143.3 uV
   * - ss_hot (85 C)
     - 115.5 to 115.5 uV
     - 247.2 to 251.8 uV
     - 175.6 to 177.5 uV

6 Area
======

The drawn stage (OTA, switches and their drivers, comparator, and the two
capacitor sets as one common-centroid MIM array with a dummy ring) and the
controller (stock OpenROAD flow on sky130hd) have the areas below. The
bias and phases blocks are simulated from their schematics and are not
drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - Residue stage, drawn
     - 64,709 um2
     - signoff of the drawn stage, CI run of 21c67f7
   * - Controller, core at 40 % utilisation
     - 76,202 um2 (cells 34,118 um2)
     - flow bench, CI run of 21c67f7
   * - Controller, clock it closes at
     - 42.03 ns (23.8 MHz) against 250 ns in fast mode
     - flow bench, CI run of 21c67f7

7 Plots
=======

The DNL and spectrum plots come from the model bench of the sign-off run of
commit f72e1cd at ss_hot, mismatch sample 1, and the settling plot from the
same bench's characterisation run, the extracted stage's residue through the
forced frames (`make plots`). The layout picture is drawn from the stage's GDS
(`make layout-png`).

.. image:: dnl.png

.. image:: spectrum.png

.. image:: settling.png

.. image:: stage_layout.png
