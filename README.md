# Anorad

Anorad is a 10-bit cyclic ADC hard macro for SKY130 (sky130A) microcontrollers. It converts one differential input of ±0.6 V at 100 kS/s from a 1.6 MHz clock, or at 250 kS/s with 8 bits from a 4 MHz clock, on a 1.62 to 1.98 V supply from -40 to 85 C. One residue stage of gain 1.869 (C2 = C1, C3 = 0.07 C1 in feedback) decides one bit per clock with two capacitor sets that take turns, and digital weight self-calibration makes the sub-radix code exact despite capacitor mismatch and finite amplifier gain.

```
 vinp,vinn --[low-Vt input switches]-------+
 vrefp,vrefn --[DAC switches]---------------+--> set A --+
                                            +--> set B --+--> OTA --+--> comparator --D--+
                                                 (summing nodes held |   (residue back to |
                                                  at vcmi in the gap) |    the other set)  |
 vrefp,vrefn --[dividers]--> vcm 0.8 V (CMFB target), vcmi 0.4 V (top plates)             |
 bias: beta multiplier, start-up, fast-mode doubling --> OTA                               |
 clk --> phases: early and late groups, strobe, release on decision, gap, CMFB clocks      |
 controller (SystemVerilog): frame, calibration, weight sum --> word; D <------------------+
                                                       --> code[9:0], eoc
```

## 1 Results

All figures below come from the sign-off run of `.ci/run` on a clean clone of commit 323c077 (2026-12-21, 8 cores), simulated on the schematic: no layout is drawn or extracted yet. Verdict SIGNOFF OPEN: every row not met stands in `signoff/pending`. The commit after it removes an unused option of the bench runner and changes no deck. The CI runs of e01f55f and 924f41b gave the same figures.

| Row | Figure | Limit | Worst at | State |
|---|---|---|---|---|
| settle_10b: residue settling at 250 ns, 10-bit | 0.00484 % (0.00388 at ss_hot) | at most 0.05 % | ss_cold | met |
| settle_fast: residue settling at 100 ns, fast | 0.1157 % (0.09269 at ss_cold) | at most 0.2 % | ss_hot | met |
| swing_fast: OTA output swing, fast | 0.1167 V (0.6993 at ss_cold) | at least 0.62 V | ss_hot | missed |
| decision_error: decision level, untrimmed, 30 samples | -17.8 to +24.6 mV, 7 outside | within ±12 mV | ss_cold sample 18 | missed |
| decision_error_stretch | -17.8 to +24.6 mV, 11 outside | within ±8 mV | ss_cold sample 18 | missed (stretch) |
| pm_10b: OTA phase margin, 10-bit bias, 3 configurations | 73.13 to 74.68 deg | at least 55 deg | ff_cold | met |
| pm_fast: OTA phase margin, fast bias, 3 configurations | 74.42 to 77.36 deg | at least 55 deg | ff_cold | met |
| cm_stability: common-mode loop phase margin | 80.04 to 81.8 deg | at least 45 deg | ss_cold | met |
| supply_current: analog supply, 10-bit | 89.13 uA | at most 130 uA | tt | met |
| convert_typical: DC code error, 7 inputs a mode | 1 LSB | at most 3 LSB | tt | met |
| convert_corners: DC code error, every corner | 1 to 2 LSB | at most 4 LSB | ss_hot | met |
| startup_time: bias start-up | 1.1506 to 1.947 us | at most 10 us | ff_cold | met |
| startup_current: reference current after start-up | 3.4975 to 5.017 uA | at least 1 uA | ss_cold | met |
| model_agreement, dnl, sndr, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | not built | | | pending |

In the same run the convert trace flagged no cycle at any corner (no wrong decision, no latch upset), and the loop bench read its crossovers between 6.9 and 37.3 MHz (differential) and 4.7 and 18.0 MHz (common mode) and the output common mode 29.6 to 51.9 mV from vcm. The tolerance bench (`make tolerance`, tt, schematic, third cut at e01f55f, whose decks and netlists are the same) reran one frame of each mode with ten times tighter tolerances: 0.0032 mV of largest added residue difference and no decision changed.

CI time on a clean clone with an empty HOME, at commit a55223b (the last; same decks and runs as 323c077, and the same figures): 1,818 s (30.3 minutes) on 8 cores, and 231 CPU minutes (user and system time that `.ci/run` prints at its end), over the about 200 CPU minutes that CI allows. The slowest bench took 14.7 minutes (convert at tt, ss_cold and ff_cold; convert 14.0 to 14.7 a corner, loop 12.2 to 12.9, settle 8.7 and 8.9, each offset sample 2.3 to 4.6). The run of 323c077 took 14.2 minutes and 225 CPU minutes, the same scheme of runs 14.6 minutes and 207 CPU minutes earlier that day (924f41b), and two other ways of sharing the cores failed on the 15-minute time-out in the hour between: the loop and convert benches, which signoff runs last and together, hold about 94 to 130 CPU minutes at the four corners as the machine's speed varies, more than 8 cores can finish in 15 minutes on a slow hour (design failures note). Both margins are open in the pending list (bench_margin). By this run's CPU time a 2-core machine would need about 116 minutes for the sign-off alone (an estimate; no 2-core run was made).

The whole sign-off is `make signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met, and every part that is not built yet, stands in `signoff/pending`, which CI prints.

## 2 Use

The two commands below run the main job and the tests.

```
make convert      # the whole converter at typical: 7 DC inputs per mode, bit-cycle trace, supply current
make test         # the project's own tests; the runner ends with 'N passed, N failed'
```

`make settle`, `make offset`, `make loop` and `make startup` run one sign-off bench at one corner (`CORNER=ss_cold`, and so on). `make timing`, `make switch` and `make tolerance` run benches that no row judges: decision and release times, switch on-resistance, and one frame of each mode against a run with ten times tighter tolerances. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.md`. `make layout` draws the stage into `build/gds/stage.gds`, and `make layout-png` redraws its picture in `doc/`. `make weights` and `make capset` regenerate the two generated sources.

## 3 Tools

The project needs the tools in the table. CI installs Tcl and make from Debian when they are missing; the EDA tools are the machine's own installation.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; judges every bench against `signoff/anorad.limits.toml` |
| ngspice 45 with d_cosim and KLU | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller build and tests |
| Magic 8.3 | the drawn stage (`layout/`), written to GDS; signoff runs its DRC, extraction and netgen LVS |
| Xvfb and ImageMagick | the layout picture only (`make layout-png`), from Debian |
| Tcl 8.6 | generators, bench commands, post-processing and the test runner |
| sky130A | device models and sky130_fd_sc_hd standard cells under `$PDK_ROOT` |

## 4 Repository

The folders hold these parts.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block: ota, capset, tgate, comparator, bias, phases, stage, anorad |
| layout | Magic Tcl scripts of the drawn stage: capacitor array, OTA, comparator, and the stage that places and wires them |
| rtl | controller and its generated weight table |
| model | real-number model of the stage and phases, used by the controller tests |
| benches | one ngspice deck per bench; blocks/ holds unit benches used while sizing single blocks |
| scripts | generators, bench commands and the Tcl post-processing of the benches |
| tests | test runner, its cases and fixtures |
| signoff | configuration, locked limits, the pending list, and the make-target benches |
| doc | design notes, design review, failures, crossings, layout picture |
