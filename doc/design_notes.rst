Design notes
============

1 Departures from the plan
--------------------------

The first cut follows the architecture except where the table below says
otherwise, and each change has the reason given beside it.

.. list-table:: Changes to the planned architecture
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - The fast pin doubles the two reference currents in the bias block
       (matched mirror legs there), and the OTA has no fast pin.
     - Every OTA current, its cascode bias branches included, then scales
       with I_ref, so no second set of cascode biases is needed.
   * - The controller holds the word in a falling-edge register, and the
       phases block keeps it in latches open only while their group is
       blanked.
     - The timing is the plan's (the word changes half a clock away from
       the edges that apply it), but 19 flip-flops of the phases block
       doubled the transistors of every whole-converter run.
   * - After the last residue, the set that sampled it holds it while the
       other set resets, then the reset set holds zero charge while the
       first resets (cycles 13 to 15 in 10-bit mode, 10 to 15 in fast
       mode, 15 in calibration frames).
     - Resetting both sets at once left the OTA open loop for three
       cycles, so its output and CMFB wound up and the next hold and
       transfer did not recover in time.
   * - C1 and C2 are reset, and C3 is zeroed while its set samples, by
       shorting each capacitor's plates at the top-plate node (plain NMOS
       at vcmi).
     - A switch from a bottom plate to vcm sits at 0.8 V, inside the band
       where plain gates are off at ss_cold; zero charge is what the frame
       needs, and the top-plate node is at 0.4 V.
   * - vcmi is 4/5 of vrefn, a res_high_po divider with 4.2 pF.
     - No device voltage holds 0.35 to 0.45 V over the corners; the
       divider adds about 10 uA to the vrefn pin.
   * - The non-overlap gap comes from a res_high_po and MIM RC.
     - The kit's dlygate cells fail BSIM parameter checks at ss and -40 C.
   * - Calibration averages 128 pairs for bit 1, 64 for bit 2, 32 for
       bit 3 and 16 for bits 4 to 8.
     - Bit 1 carries the full sampled noise (design review S1); one 10-bit
       calibration takes 608 frames, 6.1 ms at 1.6 MHz.
   * - Each OTA output carries a 0.3 pF MIM load.
     - The zero-charge hold, whose only load is the feedback set, had a
       41 degree margin at tt without it (loop bench, local schematic run).

2 Control word
--------------

The controller launches one 19-bit word per cycle. Bit 18 selects the fast
bias, bits 16 and 17 force the decision, and the rest enable switch groups.
The table lists the bits.

.. list-table:: Control word
   :header-rows: 1

   * - Bits
     - Set A
     - Set B
   * - top plate to vcmi, C3 zeroed
     - 0
     - 9
   * - C1 and C2 zeroed
     - 1
     - 10
   * - top plate to the summing node
     - 2
     - 11
   * - C1, C2, C3 bottom plate to the output
     - 3, 4, 5
     - 12, 13, 14
   * - DAC (C1 to vrefp or vrefn by the decision)
     - 6
     - 15
   * - input, zero input
     - 7, 8
     -

The top-plate group opens at the rising clock edge and the comparator strobes
about 1 ns later. Every other group opens about 2 ns after the edge, and the
new groups close once the non-overlap gap, set by a poly RC, has passed. The decision latch is open during the late blanking
window only, so the DAC never switches while the comparator evaluates.
