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

All figures below come from the sign-off run of `.ci/run` on a clean clone of commit 84ec98d (2026-12-22, 8 cores). The converter's configuration, `signoff/anorad.toml`, simulates the drawn stage from its extraction (Magic, coupling capacitance) in the settle, offset, loop and convert benches, with the bias and phases blocks and the kit's standard cells from their schematics; the drawn stage's own configuration, `signoff/stage.toml`, simulates the same extraction. Verdicts: SIGNOFF PASS for the drawn stage, and SIGNOFF OPEN for the converter, where every failing item stands in `signoff/pending` (one missed row, swing_fast, and the parts not built yet: the model, the controller's bench and flow).

The first table gives the converter's rows. The level says what was simulated: "extracted" is the drawn stage's extraction with the bias and phases blocks from their schematics.

| Row | Figure | Limit | Worst at | Level | State |
|---|---|---|---|---|---|
| settle_10b: residue settling at 250 ns, 10-bit | 0.02407 % (0.02142 at ss_hot) | at most 0.05 % | ss_cold | extracted | met |
| settle_fast: residue settling at 100 ns, fast | 0.1272 % (0.1026 at ss_hot) | at most 0.2 % | ss_cold | extracted | met |
| swing_fast: OTA output swing, fast | 0.5876 V (0.699 at ss_cold) | at least 0.62 V | ss_hot | extracted | missed, pending |
| decision_error: decision level, untrimmed, 30 samples | -10.8 to +11.3 mV | within ±12 mV | ss_cold sample 13 | extracted | met |
| decision_error_stretch | -10.8 to +11.3 mV | within ±8 mV | ss_cold sample 13 | extracted | missed (stretch, gates nothing) |
| pm_10b: OTA phase margin, 10-bit bias, 3 configurations | 70.63 to 72.4 deg | at least 55 deg | ss_cold | extracted | met |
| pm_fast: OTA phase margin, fast bias, 3 configurations | 73.78 to 76.91 deg | at least 55 deg | ff_cold | extracted | met |
| cm_stability: common-mode loop phase margin | 84.46 to 86.37 deg | at least 45 deg | ss_cold | extracted | met |
| supply_current: analog supply, 10-bit | 88.31 uA | at most 130 uA | tt | extracted | met |
| convert_typical: DC code error, 7 inputs a mode | 3 LSB | at most 3 LSB | tt | extracted | met |
| convert_corners: DC code error, every corner | 3 LSB at tt, ss_cold and ss_hot, 4 at ff_cold | at most 4 LSB | ff_cold | extracted | met |
| startup_time: bias start-up | 1.7966 to 2.2059 us | at most 10 us | ss_cold | schematic (bias) | met |
| startup_current: reference current after start-up | 3.4975 to 5.017 uA | at least 1 uA | ss_cold | schematic (bias) | met |
| model_agreement, dnl, sndr, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | not built | | | | pending |

The second table gives the drawn stage's own figures from the same run.

| Figure | Value | Limit | State |
|---|---|---|---|
| settle_10b on the extracted stage | 0.02407 % at ss_cold (0.02142 at ss_hot) | at most 0.05 % | met |
| DRC, KLayout kit deck and Magic full rules | no error | none | met |
| LVS, netgen | match | match | met |
| Area | 64,709 um2 | | |

The extracted stage holds less margin than its schematic. The convert rows are met at their limits: with nominal weights the 10-bit codes are 1 to 3 LSB off (4 at ff_cold), against 1 LSB on the schematic, from a residue offset of about 1.3 mV a clock and gains of 1.8647 and 1.8666 for the two sets, fitted to the bit-cycle trace of the convert deck's first 10-bit run at tt, run by hand on the redrawn array before the comparator's risers moved (design failures note, section 5). The fast-mode swing misses at ss_hot, where the gain falls 1.03 % at +0.62 V, with the output common mode about 50 mV below vcm (pending list, swing_fast and cm_offset). The decision_error row holds by 0.7 mV in its worst sample. Fast mode triples the OTA's currents, so that it settles with the drawn wiring on its outputs, and 10-bit mode keeps its 88 uA. In the same run the convert trace flagged no cycle at any corner (no wrong decision, no latch upset), the loop bench read its differential crossovers between 5.5 and 41.1 MHz and its common-mode ones between 3.6 and 21.3 MHz, inside their tone sets, and the output common mode 46.2 to 56.4 mV from vcm. Both planted faults were caught in the same run: a start-up device left out (startup_current) and one capacitor unit left unconnected (LVS). `make crossings` (commit 63091d1, schematic) met every row of the startup and settle benches at the three crossings of the ranges but swing_fast at ff_hot_low (ff, 85 C, 1.62 V), 0.5502 V, which read 0.6231 V before fast mode's currents were tripled; it stands in the pending list under its own key (doc/crossings.md).

CI time on a clean clone with an empty HOME, at commit 84ec98d: 2,484 s (41.4 minutes) on 8 cores, and 272.2 CPU minutes (user and system time that `.ci/run` prints at its end), over the about 200 that CI allows. Bench times a corner: convert 11.6 to 14.5 minutes (14.5 at tt, which ran beside the loop bench), loop 9.3 to 10.0, settle 8.0 and 8.5, each offset sample 2.7 to 6.4, the drawn stage's settle bench 7.0 and 7.8. The slowest bench is within the 15 minutes allowed by half a minute, and a 2-core machine would need about 136 minutes for the CPU time alone, so the time limit and the CPU budget stay open in the pending list (bench_margin).

The whole sign-off is `make signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met, and every part that is not built yet, stands in `signoff/pending`, which CI prints.

## 2 Use

The two commands below run the main job and the tests.

```
make convert      # the whole converter at typical: 7 DC inputs per mode, bit-cycle trace, supply current
make test         # the project's own tests; the runner ends with 'N passed, N failed'
```

`make settle`, `make offset`, `make loop`, `make startup` and `make model` run one sign-off bench at one corner (`CORNER=ss_cold`, and so on); `make logic` runs the controller's self-checking bench and reset test, and `make flow` the controller through the OpenROAD flow. `make timing`, `make switch` and `make tolerance` run benches that no row judges: decision and release times, switch on-resistance, and one frame of each mode against a run with ten times tighter tolerances. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.md`. `make layout` draws the stage into `build/gds/stage.gds`, and `make layout-png` redraws its picture in `doc/`. `make plots` redraws the datasheet's DNL, spectrum and settling plots from a sign-off run's model bench (`RUN=` its spec folder). `make weights` and `make capset` regenerate the two generated sources.

## 3 Tools

The project needs the tools in the table. CI installs Tcl and make from Debian when they are missing; the EDA tools are the machine's own installation.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; judges every bench against `signoff/anorad.limits.toml`, and the drawn stage against `signoff/stage.limits.toml`; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with d_cosim and KLU | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller build and tests, the logic bench and reset test, the model's calibration and sine, the model's agreement with the convert bench |
| Verilator 5 | the model's ramp of 1.5 million conversions through its fast path (Icarus takes minutes for it) |
| OpenROAD flow scripts with Yosys and OpenROAD | the controller through the stock flow on sky130hd (`make flow`, the flow bench), at the slow and fast corners with a 5 % derate |
| Magic 8.3 | the drawn stage (`layout/`), written to GDS; signoff runs its DRC, extraction and netgen LVS |
| Xvfb and ImageMagick | the layout picture (`make layout-png`) and the datasheet's plots (`make plots`, SVG to PNG) |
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
