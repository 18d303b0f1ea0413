# Anorad

Anorad is a 10-bit cyclic ADC hard macro for SKY130 (sky130A) microcontrollers. It converts one differential input of ±0.6 V at 100 kS/s from a 1.6 MHz clock, or at 250 kS/s with 8 bits from a 4 MHz clock, on a 1.62 to 1.98 V supply from -40 to 85 C. One residue stage of gain 1.869 (C2 = C1, C3 = 0.07 C1) decides one bit per clock, alternating two capacitor sets, and digital weight self-calibration makes the sub-radix code exact despite capacitor mismatch and finite amplifier gain.

```
 vinp,vinn --[bootstrapped input switches]--+
 vrefp,vrefn --[DAC switches]---------------+--> set A --+
                                            +--> set B --+--> OTA --+--> comparator --D--+
                                                                    |  (residue back to  |
                                                                    |   the sampling set)|
 vrefp,vrefn --[dividers]--> vcm 0.8 V (CMFB target), vcmi 0.4 V (top plates)            |
 bias: beta multiplier, start-up, fast-mode doubling --> OTA                              |
 clk --> phases: latched word, early and late edges, strobe, CMFB clocks --> switches     |
 controller (SystemVerilog): frame, calibration, weight sum --> word; D <-----------------+
                                                      --> code[9:0], eoc
```

## Results

This is a first cut on the schematic (junction areas and estimated wire loads, no layout). The table gives each row of the specification with the figure of the whole sign-off run `signoff run signoff/anorad.toml` made on a clean clone (build/signoff/anorad/report.json), except where another run is named. Every row that is not met, and every part not built yet, stands in `signoff/pending`.

| Row | Limit | Figure | Level | Run |
|---|---|---|---|---|
| settle_10b (ss_cold, ss_hot) | ≤ 0.05 % | 178 % / 2.2 % | schematic | sign-off run |
| settle_fast (ss_cold, ss_hot) | ≤ 0.2 % | 199 % / 198 % | schematic | sign-off run |
| swing_fast (ss_cold, ss_hot) | ≥ 0.62 V | 0.002 V / 0.19 V | schematic | sign-off run |
| decision_error (ss_cold, 30 samples) | ±12 mV | -20.9 mV worst of 27; 3 samples outside the sweep | schematic | sign-off run |
| pm_10b (worst of residue, transfer, hold) | ≥ 55 deg | 6.4 deg (ss_cold); 56.4 at tt | schematic | sign-off run |
| pm_fast | ≥ 55 deg | 1.4 deg (ss_hot); 33.1 at tt | schematic | sign-off run |
| cm_stability | ≥ 45 deg | 88.7 deg worst (ss_cold) | schematic | sign-off run |
| supply_current (tt, 10-bit) | ≤ 130 uA | 87.7 uA | schematic | `signoff sim signoff/anorad.toml convert --corner tt` at commit 28213cc |
| convert_typical (tt) | ≤ 3 LSB | 144 LSB | schematic | same `signoff sim` run (the sign-off run printed the same figure) |
| convert_corners | ≤ 4 LSB | 304 LSB (ss_hot), 391 LSB (ss_cold), ff_cold past the bench limit | schematic | same |
| startup_time / startup_current | ≤ 10 us / ≥ 1 uA | 1.95 us (ff_cold) / 3.50 uA (ss_cold) | schematic | sign-off run |
| dnl, sndr, model_agreement | see the specification | model not built | | |
| logic and flow rows | see the specification | controller bench and flow not built | | |

The whole sign-off with its benches at every corner of the specification is `make signoff`; its last line is the verdict, and only SIGNOFF PASS is signed off. The first cut is not yet a working converter: DC codes are off by up to hundreds of LSB, because single cycles take a wrong DAC polarity or lose their input sample, and the zero-charge hold has little phase margin at the slow corner. The design failures note gives what is known of each cause.

The sign-off run named above is `signoff run signoff/anorad.toml` on a clean clone of commit 6cbcde8 (the whole of `.ci/run`, 3,997 s on 8 cores). That run ended SIGNOFF FAIL, because `signoff/pending` did not yet list the rows it missed; the list was then fitted to its report, and the whole of `.ci/run` has not been run again since. In that run the convert bench read its last calibration sum 0.2 us after the end of its transient, and signoff voided every convert figure for that failed measure; the convert figures in the table are the ones that bench printed. The bench now runs to 129 us, and its run alone at tt under `signoff sim` gives the same codes with the figures accepted. The same run measured the bit-8 calibration pair on transistors: S0 - S1 = 13.11 units against the nominal W(8) of 12.19, with S0 = 13.16 and S1 = 0.05.

## Use

```
make convert      # main job: the whole converter at typical, 7 DC inputs per mode, supply current, one calibration pair
make test         # the project's own tests; the runner ends with 'N passed, N failed'
```

`make settle`, `make offset`, `make loop`, `make startup` and `make switch` run one bench at one corner (`CORNER=ss_cold`, and so on). `make signoff` runs the whole sign-off. `make weights` and `make capset` regenerate the two generated sources.

## Tools

The project needs these tools, which CI expects on the machine (the EDA tools are the machine's own installation; Tcl and make come from Debian).

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; judges every bench against `signoff/anorad.limits.toml` |
| ngspice 45 with d_cosim | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller build and tests |
| Tcl 8.6 | generators, bench post-processing and the test runner |
| sky130A | device models and sky130_fd_sc_hd standard cells under `$PDK_ROOT` |

## Repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block: ota, capset, tgate, tgate_boot, comparator, bias, phases, stage, anorad |
| rtl | controller and its generated weight table |
| model | real-number model of the stage and phases, used by the controller tests |
| benches | one ngspice deck per bench; blocks/ holds unit benches used while sizing single blocks |
| scripts | generators and the Tcl post-processing of the benches |
| tests | test runner and its cases |
| signoff | configuration, locked limits and the pending list |
| doc | design notes, design review, failures |
