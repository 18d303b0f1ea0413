# Anorad

Anorad is a 10-bit cyclic ADC hard macro for SKY130 (sky130A) microcontrollers. It converts one differential input of ±0.6 V at 100 kS/s from a 1.6 MHz clock, or at 250 kS/s with 8 bits from a 4 MHz clock, on a 1.62 to 1.98 V supply from -40 to 85 C. One residue stage of gain 1.869 (C2 = C1, C3 = 0.07 C1 in feedback) decides one bit per clock with two capacitor sets that take turns, and digital weight self-calibration makes the sub-radix code exact despite capacitor mismatch and finite amplifier gain.

```
 vinp,vinn --[low-Vt input switches]-------+
 vrefp,vrefn --[DAC switches]---------------+--> set A --+
                                            +--> set B --+--> OTA --+--> comparator --D--+
                                                 (summing nodes held |   (residue back to |
                                                  at vcmi in the gap) |    the other set)  |
 vrefp,vrefn --[dividers]--> vcm 0.8 V (CMFB target), vcmi 0.4 V (top plates)             |
 bias: beta multiplier, start-up, fast-mode tripling --> OTA                               |
 clk --> phases: early and late groups, strobe, release on decision, gap, CMFB clocks      |
 controller (SystemVerilog): frame, calibration, weight sum --> word; D <------------------+
                                                       --> code[9:0], eoc
```

## 1 Results

All figures below come from the sign-off run of `.ci/run` on a clean clone of commit eba1e3d (2026-12-21, 8 cores). The converter's configuration, `signoff/anorad.toml`, still simulates the stage from its schematic, which has had no wire-load estimates since the stage was drawn; the drawn stage's own configuration, `signoff/stage.toml`, simulates its extraction. Verdicts: SIGNOFF PASS for the drawn stage, and for the converter every failing item stands in `signoff/pending` (parts not built yet: the model, the controller's bench and flow). The commit after it changes only the pending list and documents.

The first table gives the converter's rows, simulated on the schematic.

| Row | Figure | Limit | Worst at | State |
|---|---|---|---|---|
| settle_10b: residue settling at 250 ns, 10-bit | 0.01 % (0.00724 at ss_hot) | at most 0.05 % | ss_cold | met |
| settle_fast: residue settling at 100 ns, fast | 0.01994 % (0.01165 at ss_cold) | at most 0.2 % | ss_hot | met |
| swing_fast: OTA output swing, fast | 0.6815 V (0.6989 at ss_cold) | at least 0.62 V | ss_hot | met |
| decision_error: decision level, untrimmed, 30 samples | -6.6 to +4.9 mV | within ±12 mV | ss_cold sample 11 | met |
| decision_error_stretch | -6.6 to +4.9 mV | within ±8 mV | ss_cold sample 11 | met (stretch) |
| pm_10b: OTA phase margin, 10-bit bias, 3 configurations | 67.36 to 70.16 deg | at least 55 deg | ff_cold | met |
| pm_fast: OTA phase margin, fast bias, 3 configurations | 68.79 to 73.62 deg | at least 55 deg | ff_cold | met |
| cm_stability: common-mode loop phase margin | 81.38 to 82.48 deg | at least 45 deg | ff_cold | met |
| supply_current: analog supply, 10-bit | 86.97 uA | at most 130 uA | tt | met |
| convert_typical: DC code error, 7 inputs a mode | 1 LSB | at most 3 LSB | tt | met |
| convert_corners: DC code error, every corner | 1 LSB at each corner | at most 4 LSB | every corner | met |
| startup_time: bias start-up | 1.1506 to 1.947 us | at most 10 us | ff_cold | met |
| startup_current: reference current after start-up | 3.4975 to 5.017 uA | at least 1 uA | ss_cold | met |
| model_agreement, dnl, sndr, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | not built | | | pending |

The second table gives the drawn stage's figures from the same run, on its extracted netlist.

| Figure | Value | Limit | State |
|---|---|---|---|
| settle_10b on the extracted stage | 0.0379 % at ss_cold (0.01192 at ss_hot) | at most 0.05 % | met |
| DRC, KLayout kit deck and Magic full rules | no error | none | met |
| LVS, netgen | match | match | met |
| Area | 56,703 um2 | | |

The schematic figures are optimistic where the drawn wiring matters. On the extracted stage the settle bench read settle_fast 0.93 % at ss_cold and 0.50 % at ss_hot against 0.2 % (`signoff sim` of the settle bench on the extraction of 4c64a2b, whose netlists eba1e3d keeps), because the drawn wiring puts about 320 fF on each output and 160 fF on each top plate; the converter's benches move to the extracted stage once the floorplan is shorter (pending list, extracted_converter). The decision_error row holds with little margin: a local run of a261446, whose netlist drew other mismatch samples from the same seeds, had one sample of 30 at 12.9 mV (design failures note). Both planted faults were caught in the same run: a start-up device left out (startup_current) and one capacitor unit left unconnected (LVS). `make crossings` (commit 4c64a2b, schematic) met every row of the startup and settle benches at the three crossings of the ranges (doc/crossings.md).

In the same run the convert trace flagged no cycle at any corner (no wrong decision, no latch upset). The loop bench read its differential crossovers between 8.2 and 59.6 MHz and its common-mode ones between 6.1 and 31.4 MHz, and the output common mode 16.8 to 38.9 mV from vcm (pending list, cm_offset). Its time points follow the tones, which against a run with a 0.1 ns step limit read the margins within 0.4 degrees (design notes, section 4).

CI time on a clean clone with an empty HOME, at commit eba1e3d: 1,208 s (20.1 minutes) on 8 cores, and 140.6 CPU minutes (user and system time that `.ci/run` prints at its end). The slowest bench took 7.5 minutes (convert at tt; convert 6.1 to 7.5 a corner, loop 6.8 to 7.3, settle 3.9, each offset sample 1.3 to 3.1, the drawn stage's settle bench 3.7). The machine ran up to 1.6 times slower at other hours this day, so the CPU budget stays open in the pending list (bench_margin). That run ended with a failure only because the pending list still held the decision_error row that it met; the CI run of 7254389, which changes only the pending list and documents, passed on a clean clone in 1,197 s and 140.1 CPU minutes with the same figures.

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
| signoff | the project's sign-off command; judges every bench against `signoff/anorad.limits.toml`, and the drawn stage against `signoff/stage.limits.toml`; its last line is the verdict, and only SIGNOFF PASS is signed off |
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

## 5 Layout

The stage without its bias is drawn by the Magic Tcl scripts in `layout/` (`make layout`, about 5 s), from the kit's device generators, placed and wired by explicit coordinates. Its own sign-off configuration, `signoff/stage.toml`, checks DRC with the kit's KLayout deck and Magic's full rules, LVS with netgen, and the settling row on the extracted netlist; the converter's configuration simulates the same extraction in its settle, offset, loop and convert benches. The picture below is drawn from the GDS by `make layout-png`: the comparator at the upper left, the OTA upright at the top, the switch row with its drivers across the middle, and the capacitor array with its dummy ring at the bottom, one block of columns for each top plate (C1 and C2 interleaved about one centroid), the n blocks a copy of the p blocks, and shielded buses below it (design notes, section 5).

![Drawn stage](doc/stage_layout.png)
