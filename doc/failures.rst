Design failures
===============

Each entry gives what failed, its cause and the fix. Entries are in the order
they were met.

.. list-table:: Failures met while building the first cut
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Comparator decided the wrong way for inputs of 1 to 5 mV at tt (a
       unit deck of the comparator alone).
     - The SR latch loaded the two regeneration nodes differently in each
       state (a NAND input whose source sat at ground versus one near its
       threshold), a memory offset of several millivolts.
     - Equal inverters buffer both nodes into a NOR latch, so both nodes
       see the same load while precharged. 0.2 mV then decides correctly
       at tt and ss_cold.
   * - The kit's dlygate4sd3 cell stopped ngspice at ss and -40 C.
     - Its long high-Vt PMOS falls in a model bin whose Dsub and Pclm are
       negative at that corner (a BSIM fatal error).
     - The non-overlap gap is made by a res_high_po and MIM RC, and the
       short taps use clkdlybuf4s50 cells, which load at every corner.
   * - Phases block needed the kit's special_nfet_01v8 models.
     - The latch and flip-flop cells use that device, which the continuous
       model files alone do not hold.
     - Local corner decks include the special FET models as signoff's own
       decks do.
   * - The whole-converter bench ran the controller at twice the clock rate.
     - The adc_bridge had an unknown band between its two thresholds, so
       each clock edge reached Icarus as 0 to x and x to 1, two rising
       edges in Verilog.
     - One threshold at vdd/2 for every bridge into the controller.
   * - Whole-converter transient ran at about 2 us of circuit time per
       10 minutes (first local runs at tt).
     - The time step was capped at the print step (1 ns), and the 19
       falling-edge flip-flops of the first phases block doubled the
       transistor count of the digital part.
     - The word is registered on the falling edge inside the controller,
       the phases block holds it in latches open only while their group is
       blanked, and the bench sets a 10 ns step cap with looser Newton
       tolerances; the codes need about 1 mV.
   * - Both capacitor sets were reset together at the end of each frame,
       and the next hold and transfer came out railed.
     - The OTA ran open loop for the reset cycles, its outputs and CMFB
       wound up and did not recover within a cycle.
     - One set holds its last sample while the other resets, so the OTA
       is always in feedback (design notes, section 1).
   * - Phase margin in the zero-charge hold was 41 degrees at tt (loop
       bench, local run).
     - The hold's only load is the feedback set, so the crossover is high
       against the folding poles.
     - 0.3 pF MIM on each OTA output; the loop bench then reads 56 degrees
       in hold at tt, 10-bit bias, in the first sign-off run. The slow
       corners are still far short (pm rows in signoff/pending).
   * - The settle bench drove word bits half way between the rails.
     - Two pulse sources per bit were joined through resistors, a divider
       rather than an OR.
     - One source per bit with two windows.
   * - The bootstrapped switch failed to load under the sign-off tool.
     - Its .param lines inside the subcircuit are read as formal
       parameters in the HSPICE compatibility mode that signoff selects.
     - Sizes are written as expressions of w in each device line.
   * - Whole-converter runs took about 60 minutes at tt (local runs).
     - ngspice cuts trtol to 1 when XSPICE devices are present, so the
       controller's bridges made every time step seven times tighter.
     - set xtrtol=7 in the convert bench; in the first sign-off run it took
       about 34 minutes at tt.
   * - Whole-converter codes at tt were off by up to 144 LSB in 10-bit
       mode (first sign-off run), with single cycles taking the wrong DAC
       polarity and single frames transferring zero.
     - A debug transient of the convert bench at tt that saved the
       comparator output shows its SR latch changing state when the strobe
       falls: as the low regeneration node precharges, the cross-coupled
       NMOS shares the still-discharged pair drain onto the high node, that
       node dips through the buffer's threshold, and the latch is set the
       wrong way, and the next decision can start from that wrong state.
       The lost samples are a second symptom, not yet explained: in the
       frame that transferred zero, the phases block kept a_top on through
       the transfer cycle although the word had it off.
     - Open: gate both latch inputs with the strobe (NOR of each
       regeneration node with the inverted strobe), so the latch only
       listens while the comparator evaluates, and precharge the pair drains
       harder; trace the early word latch in the same debug run; then rerun
       convert and settle.
   * - Comparator offset sigma near 5 mV at ss_cold, against 2 mV in the
       budget (offset bench samples).
     - The regeneration pair is 2/0.15 um, whose mismatch is referred to
       the input through only the input pair's gain.
     - Open: larger regeneration devices or a preamplifier.
   * - Residue settling error of 2.2 % at 250 ns in 10-bit mode at ss_hot,
       against 0.05 % (settle bench, sign-off run).
     - The error is a bump of about 12 mV inside the measured window, not
       a slow tail: the CMFB output phase starts at the falling clock edge,
       inside the window, and its charge kick reaches the differential
       output.
     - Open: move the CMFB refresh away from the settling window, or match
       the refresh charge so that it stays common mode.
   * - A residue of 19 mV took the wrong DAC polarity at ss_hot (settle
       bench, fast mode).
     - The late switch group opens about 1.5 ns after the strobe, and the
       output step it causes can reach the comparator before it has
       regenerated.
     - Open: strobe earlier or hold the late group until the decision is
       latched.
   * - The convert bench at ff_cold did not finish within its time limit
       (first sign-off run).
     - At ff and -40 C Newton needs about 20 iterations a time step once
       the standard-cell phases block is in the circuit (local schematic
       runs of the analog top and of the phases block alone); the exact
       device is not isolated.
     - Open: find the cell that converges badly at ff_cold, then size the
       bench limit from a measured run.
   * - Three of 30 offset samples gave no value (first sign-off run).
     - The bench sweeps the comparator over only +-10 mV, and those
       samples' thresholds lie outside it.
     - Open: widen the sweep together with the comparator fix.

