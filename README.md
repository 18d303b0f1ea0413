# Anorad

Anorad is a 10-bit cyclic ADC hard macro for SKY130 (sky130A) microcontrollers. It converts one differential input of ±0.6 V at 100 kS/s from a 1.6 MHz clock, or at 250 kS/s with 8 bits from a 4 MHz clock, on a 1.62 to 1.98 V supply from -40 to 85 C. One residue stage of gain 1.869 (C2 = C1, C3 = 0.07 C1) decides one bit per clock, alternating two capacitor sets, and digital weight self-calibration makes the sub-radix code exact despite capacitor mismatch and finite amplifier gain.

```
 vinp,vinn --[bootstrapped input switches]--+
 vrefp,vrefn --[DAC switches]---------------+--> set A --+
                                            +--> set B --+--> OTA --+--> comparator --D--+
                                                                    |  (residue back to  |
                                                                    |   the sampling set)|
 vrefp,vrefn --[divider]--> vcm 0.8 V (CMFB target)                                      |
 bias: beta multiplier, start-up, fast doubling, vcmi 0.4 V --> OTA, top plates           |
 clk --> phases: latched word, early and late edges, strobe, CMFB clocks --> switches     |
 controller (SystemVerilog): frame, calibration, weight sum --> word; D <-----------------+
                                                      --> code[9:0], eoc
```

## Results

The table gives the first-cut figures on the schematic (junction areas and estimated wire loads, no layout). Each figure names the run that made it; the rows not yet met or not yet measured stand in `signoff/pending`.

| Row | Limit | Figure | Level | Run |
|---|---|---|---|---|
| convert_typical (DC code error, tt) | ≤ 3 LSB | RESULT_CONVERT_TT | schematic | RUN_CONVERT |
| supply_current (tt, 10-bit) | ≤ 130 uA | RESULT_IDDA | schematic | RUN_CONVERT |
| settle_10b / settle_fast (ss_cold) | ≤ 0.05 % / ≤ 0.2 % | RESULT_SETTLE | schematic | RUN_SETTLE |
| swing_fast (ss_cold) | ≥ 0.62 V | RESULT_SWING | schematic | RUN_SETTLE |
| decision_error (ss_cold, one sample) | ±12 mV | RESULT_OFFSET | schematic | RUN_OFFSET |
| pm_10b / pm_fast / cm_stability (tt) | ≥ 55 / 55 / 45 deg | RESULT_LOOP | schematic | RUN_LOOP |
| startup_time / startup_current (tt) | ≤ 10 us / ≥ 1 uA | 1.15 us / 5.01 uA | schematic | `signoff sim signoff/anorad.toml startup --corner tt` |

The whole sign-off, with every bench at every corner of the specification, is `make signoff`; its last line is the verdict, and only SIGNOFF PASS is signed off.

## Use

```
make convert      # the whole converter at typical: 7 DC inputs per mode, supply current, one calibration pair
make test         # the project's own tests; ends with 'N passed, N failed'
```

`make settle`, `make offset`, `make loop`, `make startup` and `make switch` run one bench at one corner (`CORNER=ss_cold`, and so on). `make signoff` runs `signoff run signoff/anorad.toml`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; judges every bench against `signoff/anorad.limits.toml` |
| ngspice 45 with d_cosim | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller build and tests |
| Tcl 8.6 | generators, bench post-processing and the test runner |
| sky130A | device models and sky130_fd_sc_hd standard cells under `$PDK_ROOT` |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block: ota, capset, tgate, tgate_boot, comparator, bias, phases, stage, anorad |
| rtl | controller and its generated weight table |
| model | real-number model of the stage (controller tests) |
| benches | one ngspice deck per bench; blocks/ holds unit benches of single blocks |
| scripts | generators and the Tcl post-processing of the benches |
| tests | test runner and its cases |
| signoff | configuration, locked limits and the pending list |
| doc | design review, failures |
