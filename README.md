# gustapweight

gustapweight is a 5-bit-plus-sign tap-weight multiplier for the linear feed-forward equalizer of a chip-to-chip link receiver, on IHP SG13G2 with sg13_lv devices. It multiplies a differential input sample by a sign-magnitude weight from -31 to +31 and delivers the product as a differential current into an rppd summing load that further taps share. An offset trim runs at start-up and a test mode serves production testers. Supply is 1.08 to 1.32 V and temperature -20 to 85 C.

The core uses code-select binary weighting. A pseudo-differential pair of short-channel PMOS devices converts the input to two currents, each of which enters a source node (SA, SB) and is split by five binary-weighted groups of PMOS units (1 to 16 units a side) between the summing node and a dump at VSS. Every unit conducts at every code, so the source-node time constant does not depend on the weight. The sign selects one of two V-I pairs, one with straight and one with crossed inputs, through PMOS source switches, which keeps every switch out of the signal path. A replica diode at VCM carries the bench bias current and gives the input common mode to the preceding stage. Each V-I device is 11 unit instances of 11.76 um by 0.24 um and the replica 2, so the kit's per-instance length error averages out, and the 0.24 um length sets the threshold mismatch that the pair's match needs.

The IP has three SPICE levels. gustapweight_core is the analog part of one tap and puts only array drains on SUMP and SUMN. gustapweight_tap adds the trim logic. gustapweight_node holds what the taps on one node share: the summing load, the comparator, the test mux and the OR of the comparator requests. gustapweight is one tap on one node, and further taps join it as gustapweight_tap through SUMP, SUMN, DEC and CMP_REQ_IN.

```
             W[5]                              W[4:0]
              |                                  |
VINP ─┬─ MA1/MB1 (CS1) ─┐              ┌──────── weight_array A ── OA ──► SUMN ─┬─ sum_load          (node)
VINN ─┴─ MA2/MB2 (CS2) ─┴─ SA, SB ─────┤                                         ├─ comparator ─► DEC ─► trim_ctrl of each tap
       sign_switch: CS1 or CS2 to VDD   └──────── weight_array B ── OB ──► SUMP ─┴─ test_mux ─► TP, TN, CMP_OUT
       vi_pair replica on VCM (bench sinks IBIAS)      trim_dac ─► SA, SB
```

## Results

The table below holds every row of the specification with the worst figure over its corners and mismatch samples. The figures come from one run of `.ci/run` on a clean clone of commit "Share the axis labelling of the datasheet curves" (the clean-clone run), which passed. The summing load, the V-I pair and the weighting array are drawn and every row simulates their extracted netlists (capacitance only), so the source column says extracted, although signoff's own table words every transistor row as met on the schematic. The sign switch, trim DAC, comparator and test mux are schematics. Corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their matching corners. Mismatch rows run 20 fixed-seed samples at each corner. The margin is the distance from the worst figure to the limit.

| Row | Limit | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, product error after trim | at most 2 LSB | 0.37 LSB | tt | 1.63 LSB | extracted core | met |
| function, product error after trim | at most 2 LSB | 0.41 LSB | ff_hot | 1.59 LSB | extracted core | met |
| full_scale | at least 180 mV | 201.8 mV | ss_hot | 21.8 mV | extracted core | met |
| weight_inl | at most 0.5 LSB | 0.17 LSB | ss_cold | 0.33 LSB | extracted core | met |
| weight_inl_mismatch | at most 0.5 LSB | 0.37 LSB | ff_hot sample 11 | 0.13 LSB | extracted core | met |
| endpoint_nl | at most 6 % | 2.16 % | ss_cold | 3.84 pp | extracted core | met |
| bandwidth | at least 2.5 GHz | 2.65 GHz | ss_hot | 0.15 GHz | extracted core, three further extracted tap cores | met |
| trim_residual | at most 1.5 LSB | 0.33 LSB | ff_hot sample 15 | 1.17 LSB | extracted core | met |
| trim_step | at most 0.4 LSB | 0.28 LSB | ss_hot sample 19 | 0.12 LSB | extracted core | met |
| offset_before_trim (printed) | 6 LSB | 0.16 LSB | ss_hot sample 17 | | extracted core | printed |
| offset_code_m31 (printed) | 1.5 LSB | 0.28 LSB | tt sample 16 | | extracted core | printed |
| test_gain | at most 1 | 0.12 | ss_hot | 0.88 | extracted core | met |
| power | at most 5 mW | 2.38 mW | tt | 2.62 mW | extracted core | met |
| output_noise (printed, estimate from .noise) | 850 uV | 313 uV | ss_hot | | extracted core | printed |
| model_nl_match | at most 1 pp | 0.032 pp (model 0.828 %, transistors 0.796 %) | tt | 0.97 pp | model against extracted core | met |
| logic_bench, logic_reset | 0 | 0 and 0 | Icarus | | RTL | met |
| flow_violations | 0 | 0 | | | stock OpenROAD flow | met |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.345 ns and 0.087 ns (hold) | slow and fast Liberty, 5 % derate | 0.345 ns and 0.087 ns | routed trim logic | met |
| ffe_eye (printed) | 50 % | none | | | | not built yet |

The verdict of that run is SIGNOFF PASS for gustapweight, vi_pair (pair_match within 0.75 % over 40 samples), weight_array (array_inl within 0.5 block LSB over 40 samples) and sum_load. The stretch row ffe_eye is printed as not measured, because the eye bench is not built (open item eye_bench). Three planted faults in the IP's configuration are caught: a side-A unit of the array's bit 1 drawn on the bit 0 gates by weight_inl (0.91 to 0.96 LSB at every corner), the load segments drawn 3.9 um long in place of 4.9 um by full_scale (162.8 mV at ss_hot, and the model's load falls from 111.8 to 90.2 ohm at tt), and an inverted decision sense in the trim logic by logic_bench (2572 failed checks). A fourth, a SUMP segment of the load drawn on SUMN, is caught by the load's lvs.

### CI time

The clean-clone run took 1974 s of wall time on 8 cores and 197.7 CPU minutes (11789 s user and 74 s system) against the budget of 200. A second clean-clone run, of commit "Share the per-code end-point INL between the figure, the model record and the curves; find the model's poles once per bandwidth sweep", gave every figure of the first to the last digit but took 2011 s and 202.7 CPU minutes (12087 s user and 74 s system), the 80 trim runs alone 71.9 minutes against 63.5. The cost therefore sits on the budget, and which side of it a run lands on depends on how the eight parallel runs share the machine, so the budget is not met with any margin (open item ci_time). The table below gives the minutes of each bench in that run, printed by `scripts/run_minutes.py` after each configuration. Each ngspice run is one thread, so its span stands for its CPU time; the flow runs on four threads and its span is 1.4 minutes. Eight runs shared the eight cores, and a trim run took about 48 s there against 29 s on an idle machine. drc, lvs and extraction of the three drawn blocks took under a minute of wall time in all (signoff's report).

| Bench | Runs | Minutes |
|---|---|---|
| trim | 80 | 63.5 |
| trimdac | 80 | 47.2 |
| testmode | 4 | 43.8 |
| inl | 84 | 23.6 |
| function | 4 | 6.2 |
| power | 1 | 2.5 |
| weight_array, unit_weights | 40 | 2.2 |
| flow | 1 | 1.4 |
| model | 1 | 1.2 |
| ac | 4 | 0.9 |
| vi_pair | 40 | 0.6 |
| linearity | 4 | 0.5 |
| noise | 4 | 0.4 |
| fullscale, load, logic | 4, 40, 1 | 0.4 |
| planted faults (their builds and inl, fullscale and logic runs) | 13 | 2.4 |
| all ngspice and command runs | 405 | 196.9 |

The cost came down from 304 CPU minutes in the previous clean-clone run by a 1 Tohm shunt on every node, which stopped KLU from seeing the PSP devices' internal noise nodes as singular and halved the Newton iterations, by the inl sweep in Gray order, and by reltol 1e-3 for the function bench (design note 25). No row, sample or corner was dropped.

## Layout

Three blocks are drawn in Magic, each by one short script in `layout/` (`make layout`), and every row of the IP simulates their extracted netlists (capacitance only) in place of the schematics. Each has a configuration of kind analog of its own that runs drc, lvs, extraction and one row on the block alone. The pictures are in `doc/`.

| Block | Script | Drawing | Row on the block alone |
|---|---|---|---|
| summing load | `layout/sum_load.tcl` | two 6 um by 4.9 um rppd segments a side, interleaved D P N N P D between dummies | load_match, resistance mismatch sigma at 0.7 mA, 40 samples at tt, at most 0.35 % |
| V-I pair | `layout/vi_pair.tcl` | two rows of 24 slots, MA and MB units alternating about the centre, the replica units and dummies at the row ends, SA and SB on Metal3 | pair_match, MA1 against MB1 current mismatch sigma, 40 samples at tt, at most 0.75 % |
| weighting array | `layout/weight_array.tcl` | an 8 by 8 grid of output-and-dump pair cells, both sides about one centre by point reflection, inside a ring of 36 dummy cells, the ten gate drivers beside it | array_inl, unit-weight INL with ideal source currents, 40 samples at tt, at most 0.5 LSB |

## Model

The Python model in `model/` computes the product as the circuit does. A table of IA and IB against input and source-node level comes from the V-I pair, the source-node level against side current and node voltage and the output share of each side at every code come from the weighting array, and the trim DAC currents, the load resistance, the source-node and summing-node capacitances and the noise of the sources, units and load come from their own blocks. The model bench (`python3 -m model bench`) runs those block decks at the corner that signoff gives, writes `model_parameters.json`, sweeps the extracted core with the linearity deck in the same run, and prints model.nl_diff_pp for row model_nl_match. The two poles of the model (gm_w / C_S and 1 / R_L C_sum) give 3.60 GHz at tt against 2.92 GHz from the ac bench, so the model's bandwidth is used for no figure (design note 35). `make model_inl` writes the weight INL from the model at every input level from -300 to +300 mV and both signs at each corner; its worst is 0.38 LSB at tt, 0.28 at ss_cold and ss_hot and 0.39 at ff_hot, at +-300 mV near codes 21 and 22 (a run of that target before the clean-clone run, on the same design).

## Trim logic flow

The trim logic goes through the stock OpenROAD flow of the PDK by `flow/run.py` (`make flow`, the flow bench). The flow takes the PDK's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and the script times the final database at each corner with OpenSTA, one corner loaded at a time with a 5 % derate, at the 100 MHz trim clock. DEC is timed from the falling edge, and every output must settle 2 ns before the next falling edge, where the comparator evaluates. The logic testbench also checks that every trim code is reached, that opposite comparator answers give the opposite code, and that four taps trim in turn on one shared decision.

## Runs outside CI

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges, with the three drawn blocks extracted and without mismatch. The corners are defined in `signoff/crossings/gustapweight.toml`, which CI does not run. Every row that these benches judge was met at all four (run of this version, 2814 CPU seconds). The V-I device at the peak current is 35 mV into triode at ss with bcs passives, which the end-point nonlinearity (2.12 %) absorbs, and the full scale there is the lowest of all runs (188.5 mV against the limit of 180).

| Figure | ff 1.08 V 85 C bcs | ff 1.32 V -20 C bcs | ss 1.08 V -20 C bcs | ff 1.32 V 85 C wcs |
|---|---|---|---|---|
| full scale, mV | 190.5 | 231.2 | 188.5 | 245.6 |
| weight INL, LSB | 0.16 | 0.18 | 0.14 | 0.21 |
| end-point nonlinearity, % | 0.72 | 0.47 | 2.12 | 0.32 |
| Vsd - Vdsat of the V-I device at the peak, mV | 55 | 256 | -35 | 255 |
| bandwidth with three further taps, GHz | 2.93 | 3.21 | 3.04 | 2.81 |
| largest trim step, LSB | 0.25 | 0.19 | 0.20 | 0.24 |
| residual after trim at +31 / -31, LSB | 0.12 / 0.12 | 0.10 / 0.10 | 0.10 / 0.10 | 0.12 / 0.12 |
| test-mode gain match | 0.071 | 0.038 | 0.078 | 0.064 |
| comparator decision at 0.5 mV, ns | 1.75 | 1.15 | 2.66 | 1.33 |

### Four taps on one node

`make four_taps` runs four taps of equal polarity at +300 mV on one load at tt, ss_cold and ff_hot (four_tap bench). The compression of the summed output against the sum of the taps alone, and the saturation margin of a conducting output unit of side B of the first tap (a probe unit held at its source and drain, because the extracted array renumbers its devices), are below. The bound on the sum of abs(w) that follows, 54, and its derivation are in the datasheet (taps sharing a load) and design note 17.

| Codes | Sum abs(w) | Compression tt / ss_cold / ff_hot, % | Unit margin tt / ss_cold / ff_hot, mV |
|---|---|---|---|
| 31 15 0 0 | 46 | 2.14 / 2.48 / 2.06 | 142 / 206 / 86 |
| 31 23 0 0 | 54 | 1.93 / 2.52 / 1.80 | 82 / 146 / 30 |
| 31 27 0 0 | 58 | 1.51 / 2.32 / 1.31 | 50 / 115 / 0 |
| 31 31 0 0 | 62 | 0.81 / 1.95 / 0.47 | 15 / 82 / -32 |
| 14 14 14 12 | 54 | 8.03 / 8.08 / 8.13 | 106 / 168 / 52 |
| 16 16 16 14 | 62 | 9.01 / 9.00 / 9.21 | 55 / 116 / 5 |
| 31 31 31 0 | 93 | 3.94 / 7.63 / 2.10 | -191 / -113 / -230 |
| 31 31 31 31 | 124 | 13.05 / 19.91 / 6.53 | -328 / -223 / -390 |

`make four_tap_trim` runs four taps trimming in turn on one node through one Icarus image that holds four trim_ctrl instances (four_tap_trim bench at tt, 763 s on one core), with input offsets of +1.4, -0.8, 0 and +0.6 LSB on the four taps. Each tap trims while the taps before it hold their codes at W = 0, and the table below gives the final trim codes and the offsets at codes +31 and -31 after all four have trimmed. Every residual at code +31, where the trim acts, is within 0.12 LSB against the limit of 1.5 LSB. The offsets sit at the V-I input, ahead of the sign switch, so at code -31 they return doubled against the trim (design note 28); the offset at code -31 is printed only, as for one tap.

| Tap | Input offset, LSB | Trim code | Offset at +31, LSB | Offset at -31, LSB |
|---|---|---|---|---|
| 1 | +1.4 | 22 | -0.02 | -2.96 |
| 2 | -0.8 | 12 | -0.03 | +1.64 |
| 3 | 0 | 16 | -0.11 | -0.11 |
| 4 | +0.6 | 18 | +0.06 | -1.20 |

## Tools

The project needs `signoff`, the sign-off command installed on the chip machine, together with ngspice 45 (with d_cosim for Icarus), xschem, Icarus Verilog, Magic, KLayout, OpenROAD-flow-scripts with its ihp-sg13g2 platform under `FLOW_HOME`, and the IHP SG13G2 PDK under `PDK_ROOT`. `doc/curves.py` needs matplotlib, which CI does not install because it draws no curve. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make main` | builds the cell netlists and the trim logic, then runs the function bench (whole IP with the trim logic acting) at the typical corner |
| `make four_taps`, `make crossings`, `make four_tap_trim` | the runs outside CI above; the first two take a few minutes on 8 cores, the last about 13 minutes on one |
| `make layout` | draws the summing load, the V-I pair and the weighting array in Magic and writes their GDS under `build/layout/` |
| `make flow` | runs the trim logic through the stock OpenROAD flow and prints its violations and slacks |
| `make model_inl` | the weight INL from the model at every input level and both signs, at each corner |
| `make test` | builds everything, runs the unit tests and the trim-logic testbench, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`make bench BENCH=inl CORNER=ss_hot` runs one bench at one corner while designing.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols; `vi_pair.sch`, `weight_array.sch`, `trim_dac.sch` and `comparator.sch` are typed out by the script of the same name beside them |
| `netlist/` | `gustapweight_core` (analog blocks of one tap), `trim_logic` (trim_ctrl co-simulated in Icarus), `gustapweight_tap` (a tap with its logic), `gustapweight_node` (load, comparator, test mux) and `gustapweight` (one tap on one node), as SPICE subcircuits |
| `layout/` | one Magic script per drawn block, the EXTBlock step that the rppd GDS needs, and the plot script for `doc/` |
| `rtl/` | `trim_ctrl.sv`, `trim_ctrl4.sv` (four controllers for the four-tap bench) and the self-checking testbench |
| `benches/` | ngspice decks of the sign-off benches; the whole-IP stimuli are typed out by `stimulus.py` |
| `measure/` | the figures computed from bench output (end-point line, INL, -3 dB point, product error, gain ratio) |
| `model/` | the Python model of the tap and the model bench that builds it from block simulations |
| `flow/` | the stock OpenROAD flow of the trim logic and its timing script |
| `scripts/` | `run_minutes.py`, which prints the minutes of every bench of a sign-off run |
| `signoff/` | sign-off configurations (`gustapweight.toml` for the IP, `sum_load.toml` for the drawn load alone), the locked limits and the open items |
| `tests/` | unit tests of the measurements, the model and the flow script, and the planted faults |
| `doc/` | datasheet, design review, design notes, and `curves.py`, which draws the datasheet curves from a sign-off run (`make curves`) |

## Not done yet

The kit's latch-up rule LU.b and the wide-line spacing rules were to be measured by a script of the project's own. For the drawn blocks signoff's drc runs the kit's main and extra rule decks, which hold both rules. The project writes no check that signoff makes, so this item stays open. Every other open item is in `signoff/pending`.
