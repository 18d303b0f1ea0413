Design review
=============

The plan was reviewed before design by readers who had no part in it. Each
finding below was shown on a concrete case. The table gives the case, its
severity, the fix taken and the test or run that covers it, with its state in
the first cut (schematic level, typical corner first).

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
     - Frames are built in the controller and one bit-8 pair runs on
       transistors in the convert bench. The weight check against a model
       stage waits for the controller bench (pending).
   * - R2
     - The DNL row has a floor of about 0.5 LSB, and 32 hits per code add
       0.2 LSB of statistical error.
     - serious
     - Ramp code-density test with at least 1,024 hits per code on the
       model.
     - Waits for the model bench (pending).
   * - R3
     - Plain transmission gates are off between about 0.65 and 1.2 V at ss
       and -40 C.
     - serious
     - Every switch whose node crosses that band is bootstrapped
       (tgate_boot); fixed low nodes use plain NMOS.
     - Switch bench at ss_cold (`signoff sim` of the switch bench,
       schematic): 295 Ohm worst at w = 4 over 0.45 to 1.15 V; the plain
       gate reads 13.7 kOhm at 1.1 V, so it is used on vrefn only.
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
     - Waits for the model bench (pending).
   * - R11
     - CI time estimate left out the planted faults.
     - moderate
     - Benches are kept short and timed at landing.
     - Each bench's time is recorded in the README; faults are pending.
   * - S1
     - Bit-1 calibration carries the full 250 uV of sampled noise, so 16
       pairs leave W(1) at 0.14 unit rms against the 0.1 unit the DNL
       budget allows.
     - moderate
     - The controller averages 128 pairs for bit 1, 64 for bit 2, 32 for
       bit 3 and 16 for the rest, which brings each of them near
       0.05 unit. One 10-bit calibration then takes 608 frames (6.1 ms).
     - In the controller RTL; the weight-accuracy check waits for the
       controller bench and the model (pending).
