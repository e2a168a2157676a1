# gustapweight

gustapweight is a 5-bit-plus-sign tap-weight multiplier for the linear feed-forward equalizer of a chip-to-chip link receiver, on IHP SG13G2 with sg13_lv devices. It multiplies a differential input sample by a sign-magnitude weight from -31 to +31 and delivers the product as a differential current into an rppd summing load that further taps share. An offset trim runs at start-up and a test mode serves production testers. Supply is 1.08 to 1.32 V and temperature -20 to 85 C.

The core uses code-select binary weighting. A pseudo-differential pair of short-channel PMOS devices converts the input to two currents, each of which enters a source node (SA, SB) and is split by five binary-weighted groups of PMOS units (1 to 16 units a side) between the summing node and a dump at VSS. Every unit conducts at every code, so the source-node time constant does not depend on the weight. The sign selects one of two V-I pairs, one with straight and one with crossed inputs, through PMOS source switches, which keeps every switch out of the signal path. A replica diode at VCM carries the bench bias current and gives the input common mode to the preceding stage.

```
             W[5]                              W[4:0]
              |                                  |
VINP ─┬─ MA1/MB1 (CS1) ─┐              ┌──────── weight_array A ── OA ──► SUMN ─┬─ sum_load
VINN ─┴─ MA2/MB2 (CS2) ─┴─ SA, SB ─────┤                                         ├─ comparator ─► trim_ctrl
       sign_switch: CS1 or CS2 to VDD   └──────── weight_array B ── OB ──► SUMP ─┴─ test_mux ─► TP, TN, CMP_OUT
       vi_pair replica on VCM (bench sinks IBIAS)      trim_dac ─► SA, SB
```

## Results

The table below holds every row of the specification with the worst figure over its corners and mismatch samples. All figures come from one run of `signoff run signoff/gustapweight.toml` on a clean clone of this version (the clean-clone sign-off run), on the schematics with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model does not exist yet. Corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their matching corners. Mismatch rows run 20 fixed-seed samples at each corner.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt, product error after trim | at most 2 LSB | 0.43 LSB | tt | schematic | met |
| function, product error after trim | at most 2 LSB | 0.50 LSB | ff_hot | schematic | met |
| full_scale | at least 180 mV | 196.6 mV | ss_hot | schematic | met |
| weight_inl | at most 0.5 LSB | 0.25 LSB | ff_hot | schematic | met |
| weight_inl_mismatch | at most 0.5 LSB | 0.60 LSB | ff_hot sample 19 | schematic | missed, 4 of 80 samples (pending) |
| endpoint_nl | at most 6 % | 2.40 % | ss_cold | schematic | met |
| bandwidth | at least 2.5 GHz | 2.55 GHz | ss_hot | schematic | met |
| trim_residual | at most 1.5 LSB | 0.85 LSB | ff_hot sample 17 | schematic | met |
| trim_step | at most 0.4 LSB | 0.35 LSB | ff_hot sample 13 | schematic | met |
| offset_before_trim (printed) | 6 LSB | 0.75 LSB | ff_hot sample 16 | schematic | printed |
| offset_code_m31 (printed) | 1.5 LSB | 1.33 LSB | ff_hot sample 16 | schematic | printed |
| test_gain | at most 1 | 0.11 | ss_cold | schematic | met |
| power | at most 5 mW | 2.00 mW | tt | schematic | met |
| output_noise (printed, estimate from .noise) | 850 uV | 334 uV | ss_hot | schematic | printed |
| logic_bench, logic_reset | 0 | 0 and 0 | Icarus | RTL | met |
| model_nl_match | at most 1 pp | none | | | not built yet (pending) |
| flow_violations, flow_slack_slow, flow_slack_fast | 0 | none | | | not built yet (pending) |
| ffe_eye (printed) | 50 % | none | | | not built yet |

A planted fault (a side-A unit of bit 4 wired to the bit 0 gates) is caught by the row weight_inl.

## Design figures

The figures below were measured by the devices, budget, fullscale and linearity benches, run one at a time by hand (`make bench BENCH=... CORNER=...`) on this version, next to the square-law estimates of the plan.

| Quantity | Estimate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| PMOS lv abs(Vth), V (W/L 10/0.2, source at well) | 0.47 | 0.37 | 0.45 | 0.38 | 0.28 |
| PMOS lv K', uA/V2 | 150 | 66 | 73 | 54 | 61 |
| NMOS lv Vth, V | | 0.30 | 0.39 | 0.30 | 0.20 |
| NMOS lv K', uA/V2 | | 200 | 233 | 157 | 163 |
| C_S on SA, fF | at most 270 | 228 | 224 | 223 | 215 |
| conductance at SA, mS | near 9 | 8.1 | 8.1 | 7.2 | 8.1 |
| source-node pole f_S, GHz | at least 5 | 5.6 | 5.7 | 5.1 | 6.0 |
| C_sum on SUMP with four taps, fF | at most 200 | 240 | 248 | 250 | 232 |
| output pole f_out, GHz | at least 5 | 5.0 | 4.4 | 4.4 | 5.6 |
| full scale at +300 mV, code +31, mV | 250 | 219 | 220 | 197 | 206 |
| LSB, mV | about 8 | 7.06 | 7.10 | 6.34 | 6.66 |
| high summing node at full scale, mV | | 242 | 236 | 222 | 236 |
| Vsd - Vdsat of the V-I device at the peak current, V | | 0.12 | -0.01 | -0.02 | 0.27 |

The V-I device at the peak current touches triode at ss_cold and ss_hot by 10 to 20 mV, which the end-point nonlinearity (2.4 % at ss_cold) absorbs. The source switch drops 36 mV at the peak current at ss_cold (linearity bench by hand). The comparator's input-referred offset over 40 fixed-seed samples at tt is 1.11 mV sigma and 2.89 mV worst (0.41 LSB at tt), measured by the comparator_offset bench by hand. The nominal weight INL bow at +150 mV is 0.23 LSB at tt (row weight_inl).

## Tools

The project needs `signoff`, the sign-off command installed on the chip machine, together with ngspice 45 (with d_cosim for Icarus), xschem, Icarus Verilog, Magic, KLayout and the IHP SG13G2 PDK under `PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make main` | builds the cell netlists and the trim logic, then runs the function bench (whole IP with the trim logic acting) at the typical corner |
| `make layout` | draws the summing load in Magic and writes its GDS under `build/layout/` |
| `make test` | builds everything, runs the unit tests and the trim-logic testbench, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`make bench BENCH=inl CORNER=ss_hot` runs one bench at one corner while designing.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols; `weight_array.sch`, `trim_dac.sch` and `comparator.sch` are typed out by the script of the same name beside them |
| `netlist/` | `gustapweight_core` (analog blocks of one tap), `trim_logic` (trim_ctrl co-simulated in Icarus), `gustapweight_tap` (a tap without a load) and `gustapweight` (one tap with the summing load), as SPICE subcircuits |
| `layout/` | one Magic script per drawn block, the EXTBlock step that the rppd GDS needs, and the plot script for `doc/` |
| `rtl/` | `trim_ctrl.sv` and its self-checking testbench |
| `benches/` | ngspice decks of the sign-off benches; the whole-IP stimuli are typed out by `stimulus.py` |
| `measure/` | the figures computed from bench output (end-point line, INL, -3 dB point, product error, gain ratio) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurements and the planted faults |
| `doc/` | datasheet, design review and design notes |

## Not done yet

The kit's latch-up rule LU.b and the wide-line spacing rules were to be measured by a script of the project's own. For the drawn blocks signoff's drc runs the kit's main and extra rule decks, which hold both rules. The project writes no check that signoff makes, so this item stays open. Every other open item is in `signoff/pending`.
