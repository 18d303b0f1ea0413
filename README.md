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

RESULTS_TABLE

The whole sign-off is `make signoff`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row that is not met, and every part that is not built yet, stands in `signoff/pending`, which CI prints.

## 2 Use

The two commands below run the main job and the tests.

```
make convert      # the whole converter at typical: 7 DC inputs per mode, bit-cycle trace, supply current
make test         # the project's own tests; the runner ends with 'N passed, N failed'
```

`make settle`, `make offset`, `make loop` and `make startup` run one sign-off bench at one corner (`CORNER=ss_cold`, and so on). `make timing`, `make switch` and `make tolerance` run benches that no row judges: decision and release times, switch on-resistance, and one frame of each mode against a run with ten times tighter tolerances. `make weights` and `make capset` regenerate the two generated sources.

## 3 Tools

The project needs the tools in the table. CI installs Tcl and make from Debian when they are missing; the EDA tools are the machine's own installation.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; judges every bench against `signoff/anorad.limits.toml` |
| ngspice 45 with d_cosim and KLU | every bench; the controller runs in Icarus through d_cosim |
| Icarus Verilog 13 | controller build and tests |
| Tcl 8.6 | generators, bench commands, post-processing and the test runner |
| sky130A | device models and sky130_fd_sc_hd standard cells under `$PDK_ROOT` |

## 4 Repository

The folders hold these parts.

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit per block: ota, capset, tgate, comparator, bias, phases, stage, anorad |
| rtl | controller and its generated weight table |
| model | real-number model of the stage and phases, used by the controller tests |
| benches | one ngspice deck per bench; blocks/ holds unit benches used while sizing single blocks |
| scripts | generators, bench commands and the Tcl post-processing of the benches |
| tests | test runner, its cases and fixtures |
| signoff | configuration, locked limits, the pending list, and the make-target benches |
| doc | design notes, design review, failures |
