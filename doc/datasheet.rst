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

RESULTS

5 Noise estimate
================

NOISE

6 Area
======

AREA

7 Plots
=======

PLOTS
