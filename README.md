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

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit d37d718 (2026-12-26, 8 cores). The converter's configuration, `signoff/anorad.toml`, simulates the drawn stage from its extraction (Magic, coupling capacitance) in the settle, offset, loop, convert and model benches, with the bias and phases blocks and the kit's standard cells from their schematics; the drawn stage's own configuration, `signoff/stage.toml`, simulates the same extraction. Verdicts in that run: SIGNOFF OPEN for the converter, whose one failed row, swing_fast, the pending list holds, and SIGNOFF PASS for the drawn stage. The datasheet (`doc/datasheet.rst`) gives the pins, timing, both speeds, areas, the noise estimate and the plots.

The table gives the converter's rows. The level says what was simulated: "extracted" is the drawn stage's extraction with the bias and phases blocks from their schematics, and "model" the real-number model with parameters characterised on the extracted stage of the same corner and mismatch sample.

| Row | Figure | Limit | Worst at | Level | State |
|---|---|---|---|---|---|
| settle_10b: residue settling, 10-bit; decisions forced, worst error from 250 ns after the clock's rising edge to the end of the phase, in % of the largest step | 0.0227 % (0.0184 at ss_hot) | at most 0.05 % | ss_cold | extracted | met |
| settle_fast: residue settling, fast; decisions forced, worst error from 100 ns after the clock's rising edge to the end of the phase, in % of the largest step | 0.11279 % (0.09971 at ss_hot) | at most 0.2 % | ss_cold | extracted | met |
| swing_fast: OTA output swing, fast | 0.5835 V (0.699 at ss_cold) | at least 0.62 V | ss_hot | extracted | missed, pending |
| decision_error: decision level, untrimmed, 30 samples | -11.1 to +11.6 mV | within ±12 mV | ss_cold sample 13 | extracted | met |
| decision_error_stretch | -11.1 to +11.6 mV | within ±8 mV | ss_cold sample 13 | extracted | missed (stretch, gates nothing) |
| pm_10b: OTA phase margin, 10-bit bias, 3 configurations, .ac | 71.10 to 72.16 deg | at least 55 deg | ss_cold | extracted | met |
| pm_fast: OTA phase margin, fast bias, 3 configurations, .ac | 73.64 to 77.14 deg | at least 55 deg | ff_cold | extracted | met |
| cm_stability: common-mode loop phase margin, .ac | 90.33 to 90.85 deg | at least 45 deg | ss_cold | extracted | met |
| supply_current: analog supply, 10-bit | 91.95 uA (263.1 uA in fast mode, no row) | at most 130 uA | tt | extracted | met |
| convert_typical: DC code error, 5 inputs a mode | 3 LSB | at most 3 LSB | tt | extracted | met |
| convert_corners: DC code error, every corner | 3 LSB at tt, ss_cold and ss_hot, 4 at ff_cold | at most 4 LSB | ff_cold | extracted | met |
| model_agreement: model against transistors, DC codes | 0 to 1 LSB | at most 2 LSB | ss_cold and ff_cold | extracted and model | met |
| startup_time: bias start-up, from 0 V and after 2 us and 1 ms off | 0.35 to 1.32 us | at most 10 us | ss_cold | schematic (bias) | met |
| startup_current: reference current after start-up and restart | 3.4975 to 5.017 uA | at least 1 uA | ss_cold | schematic (bias) | met |
| dnl: calibrated DNL, 10-bit, ramp of ±0.66 V, 8 samples at two corners | 0.508 to 0.546 LSB | at most 0.6 LSB | ss_cold sample 3 | model | met |
| sndr: SNDR at -1 dBFS near 10 kHz, 8 samples at two corners | 57.76 to 58.55 dB | at least 56 dB | ss_hot sample 5 | model | met |
| logic_bench: controller bench failures | 0 | 0 | one run | RTL | met |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 | one run | RTL | met |
| flow_violations: routing and antenna violations | 0 | 0 | slow and fast | controller layout | met |
| flow_setup: worst setup slack, 5 % derate | 72.516 ns | at least 0 ns | slow | controller layout | met |
| flow_hold: worst hold slack, 5 % derate | 0.099 ns | at least 0 ns | fast | controller layout | met |

The drawn stage's own configuration gives the figures below in the same run.

| Figure | Value | Limit | State |
|---|---|---|---|
| settle_10b on the extracted stage: decisions forced, worst error from 250 ns after the clock's rising edge to the end of the phase, in % of the largest step | 0.0227 % at ss_cold (0.0184 at ss_hot) | at most 0.05 % | met |
| DRC, KLayout kit deck and Magic full rules | no error | none | met |
| LVS, netgen | match | match | met |
| Area | 64,709 um2 | | |

Signoff reports the model's rows as met on the schematic because the bias block in their netlist is its schematic; the stage that the model bench characterises is the extracted one. The model's noise is an estimate from .noise on the extracted stage held in its sampling and amplifying phases (datasheet, section 5), 141 to 177 uV input-referred a sample. After calibration the converter's gain is about 2 % low, because the weights are measured in units of the back end's nominal bits, and its code at zero input moves with the sum of the calibrated weights, because the back end's zero stays at half the sum of the nominal ones; a ramp of ±0.6 V therefore misses end codes, and the model bench's ramp of ±0.66 V reached both end codes in each of its 16 runs in the run of d37d718. The calibrated weights lie within 0.067 unit of the model's true ones after one common scale, and up to 4.6 units off without it (pending list, calibration_scale). In the run of d37d718 the controller routed with no violation and closed at 42.03 ns (23.8 MHz) against the 250 ns of fast mode, on a core of 76,202 um2. All four planted faults were caught in the run of d37d718: a start-up device left out (startup_current, 0.000028 uA at most over the four corners, schematic bias), a pair count that averages one pair too many in the controller (logic_bench, 6 failures), one C2 column of set B drawn as dummies (dnl, 38.7 to 83.2 LSB over the 16 runs, model on the extracted stage), and one capacitor unit left unconnected (LVS of the drawn stage).

CI time on a clean clone with an empty HOME: the CI run of d37d718 took 5,337 s and 469.1 CPU minutes (user and system time that `.ci/run` prints at its end; 8 cores), over the about 200 that CI allows, on a host where an offset sample took 267 to 627 s against 2.2 to 5.1 minutes in the CI run of 21c67f7 (2,974 s, 260.3 CPU minutes). Its slowest bench corner took 13.3 of its 15 minutes (convert at ff_cold, whose runs waited 5.8 minutes behind the other corners'), the convert corners 6.9 to 13.3, each model sample up to 12.2, each offset sample up to 10.5, the flow 11.0, the settle corners 5.8 and 6.6, and the loop corners 28 to 173 s. The loop bench sweeps by .ac (about 3 run minutes in all, where its transient took 29.8 in the run of 21c67f7) and the convert bench converts five inputs a mode; the convert corners still need 79 run minutes, and the first model samples wait behind them. The grader's CI runs of 278b6e1 and 8d14c99, on the earlier benches, failed on the convert bench's time-out after 6,257 and 6,578 s, and that of 89c00fe passed in 2,457 s. The time limit's margin and the CPU budget stay open in the pending list (bench_margin), with the attempts in the design failures note, section 6.

The whole sign-off is `make signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met, and every part that is not built yet, stands in `signoff/pending`, which CI prints.

## 2 Use

The two commands below run the main job and the tests.

```
make convert      # the whole converter at typical: 5 DC inputs per mode, bit-cycle trace, supply current, agreement with the model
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
| flow | OpenROAD flow configuration, constraints and corner report of the controller |
| model | real-number model of the stage (anorad_model.sv: capacitor values of each set, OTA gain and offset, slew and pole, threshold, noise, fast path), and the small ideal stage of the controller's ramp test |
| benches | one ngspice deck per bench, the noise deck of the model bench, and the model's testbenches (calibration and sine, ramp, agreement); blocks/ holds unit benches used while sizing single blocks |
| scripts | generators, bench commands, the Tcl post-processing of the benches, the model fit, FFT, code density and plots |
| tests | test runner, its cases and fixtures |
| signoff | configuration, locked limits, the pending list, and the make-target benches |
| doc | datasheet with its plots, design notes, design review, failures, crossings, layout picture |

## 5 Layout

The stage without its bias is drawn by the Magic Tcl scripts in `layout/` (`make layout`, about 5 s), from the kit's device generators, placed and wired by explicit coordinates. Its own sign-off configuration, `signoff/stage.toml`, checks DRC with the kit's KLayout deck and Magic's full rules, LVS with netgen, and the settling row on the extracted netlist; the converter's configuration simulates the same extraction in its settle, offset, loop and convert benches. The picture below is drawn from the GDS by `make layout-png`: the comparator at the upper left, the OTA upright at the top, the switch row with its drivers across the middle, and the capacitor array with its dummy ring at the bottom, one block of columns for each top plate (C1 and C2 interleaved about one centroid), the n blocks a copy of the p blocks, and shielded buses below it (design notes, section 5).

![Drawn stage](doc/stage_layout.png)
