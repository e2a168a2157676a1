# gustapweight

gustapweight is a 5-bit-plus-sign tap-weight multiplier for the linear feed-forward equalizer of a chip-to-chip link receiver, on IHP SG13G2 with sg13_lv devices. It multiplies a differential input sample by a sign-magnitude weight from -31 to +31 and delivers the product as a differential current into an rppd summing load that further taps share. An offset trim runs at start-up and a test mode serves production testers. Supply is 1.08 to 1.32 V and temperature -20 to 85 C.

The core uses code-select binary weighting. A pseudo-differential pair of short-channel PMOS devices converts the input to two currents, each of which enters a source node (SA, SB) and is split by five binary-weighted groups of PMOS units (1 to 16 units a side) between the summing node and a dump at VSS. Every unit conducts at every code, so the source-node time constant does not depend on the weight. The sign selects one of two V-I pairs, one with straight and one with crossed inputs, through PMOS source switches, which keeps every switch out of the signal path. A replica diode at VCM carries the bench bias current and gives the input common mode to the preceding stage. Each V-I device is 11 unit instances of 11.76 um by 0.24 um, so the kit's per-instance length error averages out, and the 0.24 um length sets the threshold mismatch that the pair's match needs. The replica is two units of 9.26 um, so each V-I device carries 6.98 times the bench bias current, which full scale needs with slow transistors against the load at its best-case resistance (design note 54).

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

The table below holds every row of the specification with the worst figure over its corners and mismatch samples. The figures come from one run of `.ci/run` on a clean clone of commit "State the conditions of the power and product-error figures" (the clean-clone run), which passed. The summing load, the V-I pair and the weighting array are drawn and every row simulates their extracted netlists (capacitance only), so the source column says extracted, although signoff's own table words every transistor row as met on the schematic. The sign switch, trim DAC, comparator and test mux are schematics. Corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C), with the passives at their matching corners. Mismatch rows run 20 fixed-seed samples at each corner. The margin is the distance from the worst figure to the limit.

| Row | Limit | Worst | Where | Margin | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, product error after trim against the code +31 product scaled by w / 31 | at most 2 LSB | 0.39 LSB | tt | 1.61 LSB | extracted core | met |
| function, product error after trim against the code +31 product scaled by w / 31 | at most 2 LSB | 0.45 LSB | ff_hot | 1.55 LSB | extracted core | met |
| weight_follow (the project's row), weight changes on CLK edges that reach the core wrong | 0 of 20 | 0 | tt | | extracted core | met |
| full_scale | at least 180 mV | 223.9 mV | ss_hot | 43.9 mV | extracted core | met |
| full_scale_bcs (the project's row), full scale with the rppd at its best-case sheet resistance | at least 180 mV | 185.7 mV | ss_hot | 5.7 mV | extracted core | met |
| weight_inl | at most 0.5 LSB | 0.20 LSB | ff_hot | 0.30 LSB | extracted core | met |
| weight_inl_mismatch | at most 0.5 LSB | 0.39 LSB | ff_hot sample 9 | 0.11 LSB | extracted core | met |
| endpoint_nl | at most 6 % | 2.28 % | ss_cold | 3.72 pp | extracted core | met |
| bandwidth | at least 2.5 GHz | 2.68 GHz | ss_hot | 0.18 GHz | extracted core, three further extracted tap cores | met |
| trim_residual | at most 1.5 LSB | 0.34 LSB | ff_hot sample 10 | 1.16 LSB | extracted core | met |
| trim_step | at most 0.4 LSB | 0.28 LSB | ss_hot sample 18 | 0.12 LSB | extracted core | met |
| offset_before_trim (printed) | 6 LSB | 0.19 LSB | ss_hot sample 12 | | extracted core | printed |
| offset_code_m31 (printed) | 1.5 LSB | 0.48 LSB | ff_hot sample 10 | | extracted core | printed |
| test_gain | at most 1 | 0.026 | ss_cold | 0.97 | extracted core | met |
| power, at 1.2 V and zero input | at most 5 mW | 2.89 mW | tt | 2.11 mW | extracted core | met |
| output_noise (printed, estimate from .noise) | 850 uV | 322 uV | ss_hot | | extracted core | printed |
| model_nl_match | at most 1 pp | 0.018 pp (model 0.745 %, transistors 0.727 %) | tt | 0.98 pp | model against extracted core | met |
| model_bandwidth (the project's row) | at most 10 % | 0.23 % (model 2.950 GHz, core 2.957 GHz) | tt | 9.8 pp | model against extracted core | met |
| model_inl_match (the project's row) | at most 0.1 LSB | 0.0034 LSB | tt | 0.097 LSB | model against extracted core | met |
| model_trim_step (the project's row) | at most 0.4 LSB | 0.237 LSB | tt | 0.16 LSB | model | met |
| trim_dac_dnl (the project's row) | at most 0.5 | 0.0006 | ss_hot | 0.50 | trim DAC schematic alone | met |
| logic_bench, logic_reset | 0 | 0 and 0 | Icarus | | RTL | met |
| flow_violations | 0 | 0 | | | stock OpenROAD flow | met |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.346 ns and 0.083 ns (hold) | slow Liberty at maximum RC and fast Liberty at minimum RC, 5 % derate | 0.346 ns and 0.083 ns | routed trim logic | met |
| ffe_eye (printed) | 50 % | 87.0 % (unequalized -12.8 %) | tt | | model, four taps, 8 Gb/s over a 12 dB line | printed |

The product error of the function rows is taken against the product at code +31 and the same input, scaled by w / 31, over the function bench's 32 products (codes +31, +21, +10, +1, 0, -5, -16 and -31 at +-150 and +-300 mV), so it leaves out the input nonlinearity of the V-I pair, which endpoint_nl gives. Power is taken at code +31 with zero input and CLK running. It rises with the input amplitude and is highest at full-scale input, because the V-I devices have no tail.

The verdict of that run is SIGNOFF OPEN for gustapweight, because one planted fault is no longer caught (below, and `signoff/pending`), and SIGNOFF PASS for vi_pair (pair_match 0.53 % against 0.75 % over 40 samples), weight_array (array_inl 0.43 block LSB against 0.5 over 40 samples) and sum_load (load_match 0.27 % against 0.35 %). Every row is met. The rows weight_follow, full_scale_bcs, model_bandwidth, model_inl_match, model_trim_step and trim_dac_dnl are the project's own, in `signoff/gustapweight.toml`, not rows of the specification. weight_follow drives each weight pin from its own kit buffer and changes the weight 20 times on CLK edges after the trim, and the code that reaches the core must equal the pins 4.9 ns after each change. full_scale_bcs runs the fullscale deck at ss_hot with the rppd sheet set to the kit's best-case value, the crossing of the ranges where full scale is least. trim_dac_dnl holds the trim DAC alone at 0.5 of its mean step, which keeps trim_step within 0.4 LSB at ss_hot, where the mean step is 0.251 LSB. The stretch row ffe_eye comes from the eye bench on the model (datasheet, section 3.5).

Six planted faults in the IP's configuration are caught: a side-A unit of the array's bit 1 drawn on the bit 0 gates by weight_inl (0.96 to 1.02 LSB at every corner), the straight pair's source switch typed 48 um wide in place of 480 um in its schematic by full_scale (154.2 to 176.6 mV at every corner), and an inverted decision sense in the trim logic by logic_bench (3028 failed checks). The last unit of trim bit 3 wired to the tail of bit 4 in the trim DAC schematic is one patch under two entries, caught on the transistors by trim_dac_dnl (1.54 to 1.99 at every corner) and in the model by model_trim_step (0.70 LSB at tt). A row that compares the model with the core can't catch it, because it moves both. The load segments drawn 3.9 um long in place of 4.9 um are one patch under two entries as well. full_scale_bcs catches it (150.2 mV), but full_scale no longer does: with the V-I current 27 % higher the slip leaves 180.9 mV at ss_hot, inside the limit (design note 54), so that entry is a listed miss in `signoff/pending`. A SUMP segment of the load drawn on SUMN is caught by the load's lvs. The logic testbench also fails each of three reset slips kept as test patches in `tests/cases/` (665, 665 and 823 failed checks), which its unit tests apply to a copy.

### CI time

The clean-clone run took 2174 s of wall time on 8 cores and 248.7 CPU minutes (14802 s user and 139 s system), which misses the budget of 150. Most of the rise comes from the machine. The flow, whose logic this version leaves as it was, took 2.2 minutes against 1.1 in the previous clean-clone run, and one function run of the previous commit took 120 s alone on this machine against 77 s a run in that table. One trim, trimdac, inl and testmode run each at ss_hot cost 396 s in all on the previous commit and 393 s on this one, run side by side here. This version adds the weight_follow row (2.3 minutes), full_scale_bcs with its fault (0.2 minutes), and about a quarter to each function run (152 s against 120 s at tt, alone). The budget stays open in `signoff/pending`. The table below gives the minutes of each bench in the clean-clone run, printed by `scripts/run_minutes.py` after each configuration. Each ngspice run is one thread, so its span stands for its CPU time; the flow runs on four threads.

| Bench | Runs | Minutes |
|---|---|---|
| trim | 80 | 93.3 |
| trimdac | 80 | 59.6 |
| inl | 84 | 35.3 |
| testmode | 4 | 20.2 |
| function | 4 | 10.0 |
| power | 1 | 3.8 |
| model, eye | 1, 1 | 5.2 |
| weight_follow | 1 | 2.3 |
| flow | 1 | 2.2 |
| ac, linearity, noise, fullscale, fullscale_bcs, trim_dac_block, logic | 4, 4, 4, 4, 1, 4, 1 | 3.9 |
| planted faults (their inl, model, trim_dac_block, fullscale, fullscale_bcs and logic runs) | 19 | 7.5 |
| weight_array, vi_pair and sum_load block rows | 121 | 4.5 |
| all ngspice and command runs | 426 | 253.8 |

The total of the table is a sum of spans and includes signoff's own waiting on the fault copies (6.2 minutes), so it is not the measured CPU time.

## Layout

Three blocks are drawn in Magic, each by one short script in `layout/` (`make layout`), and every row of the IP simulates their extracted netlists (capacitance only) in place of the schematics. Each has a configuration of kind analog of its own that runs drc, lvs, extraction and one row on the block alone. The pictures are in `doc/`.

| Block | Script | Drawing | Row on the block alone |
|---|---|---|---|
| summing load | `layout/sum_load.tcl` | two 6 um by 4.9 um rppd segments a side, interleaved D P N N P D between dummies, each segment on its own strap of equal squares and cuts to its pin, the segment ends on a Metal2 plate that holds the VSS pin | load_match, resistance mismatch sigma at 0.7 mA, 40 samples at tt, at most 0.35 % |
| V-I pair | `layout/vi_pair.tcl` | two rows of 24 slots, MA and MB units alternating about the centre, the replica units and dummies at the row ends with a dummy beyond the replica too, SA and SB on Metal3, the two joins of CS1 and of CS2 tied on Metal5 | pair_match, MA1 against MB1 current mismatch sigma, 40 samples at tt, at most 0.75 % |
| weighting array | `layout/weight_array.tcl` | an 8 by 8 grid of output-and-dump pair cells, both sides about one centre by point reflection, inside a ring of 36 dummy cells, the ten gate drivers beside it, output spines on Metal4 and source spines on Metal5, and the dump current on its own Metal5 bus and pin (VSSD) | array_inl, unit-weight INL with ideal source currents, 40 samples at tt, at most 0.5 LSB |

Extraction is capacitance only, so every strap and via array is sized in its script from its peak DC current at ff_hot (currents bench, `make bench BENCH=currents CORNER=ff_hot`), at most 75 % of the kit's average DC limits, and every path that must match is drawn equal by construction. The datasheet (current density of the drawn blocks) lists every DC net with its density.

## Model

The Python model in `model/` computes the product as the circuit does, from tables that block runs give at the corner in question: IA and IB of both V-I pairs against input and source-node level, the source-node level against side current and summing-node level, and the output share of each array side at every code, side current and node level. The trim currents, the load, the input pole of the V-I pair behind 50 ohm, the source-node and summing-node capacitances (differential probes) and the noise densities come from their own blocks. Its dynamics are three real poles. Mismatch enters as relative errors of the array bits of both sides, the V-I pairs, the load halves and the trim DAC sources, and with every error at zero it gives its nominal figures exactly. A Node sums any number of taps on one load, each side's output share following the node's level. The datasheet (section 6) lists every parameter with its block run.

The model bench (`python3 -m model bench`) runs the block decks at the corner that signoff gives, writes `model_parameters.json`, and runs the core's linearity, ac and inl decks in the same run. It is held to the extracted core at tt by three rows: model_nl_match (locked, end-point nonlinearity within 1 pp), and the project's own model_bandwidth (-3 dB point within 10 % of the ac deck) and model_inl_match (per-code INL at +150 mV within 0.1 LSB of the inl deck). A fourth row of the project, model_trim_step, holds the model's trim step at 0.4 LSB, so that a slip in the trim DAC schematic, which moves the model and the core alike, is caught on the model too. The eye bench (`python3 -m model eye`) builds the same model and runs four taps of it as an equalizer (datasheet, section 3.5).

The records of the model are make targets outside CI. The figures below come from runs of this version before the clean-clone run.

| Record | Command | Figures |
|---|---|---|
| Weight INL at every input from -300 to +300 mV, both signs | `make model_inl` | worst 0.392 LSB at tt, 0.279 at ss_cold, 0.257 at ss_hot, 0.438 at ff_hot, each at +-250 or +-300 mV and code 22 |
| Transfer surface, every input and code | `make model_surface` | full scale 252.7, 254.6, 225.4 and 232.3 mV; largest departure from the ideal product 0.47, 1.47, 1.20 and 0.44 LSB (tt, ss_cold, ss_hot, ff_hot) |
| Trimmed weight INL at +150 mV over 1,000 draws | `make model_draws` | yield at 0.5 LSB 100 % at tt, ss_cold and ss_hot and 99.8 % at ff_hot (2 draws over); worst 0.494, 0.479, 0.499 and 0.509 LSB, 99th percentile 0.465, 0.436, 0.455 and 0.479 LSB |

`make model_draws` first runs each block's own bench with 40 fixed-seed samples at tt, with the kit's mismatch on that block alone, and writes the sigmas of the model's errors to `build/model/statistics.json` (array bits 3.4 % for bit 0 down to 0.6 % for bit 4, V-I pair 0.53 %, load 0.27 %, trim sources 0.7 % to 0.1 %). The draws are independent and Gaussian, and each draw is trimmed by the model's own search with an ideal comparator. Over 1,000 draws the model reaches further into the tail than the 80 transistor runs do. At ff_hot 2 of its 1,000 draws lie above the limit, the worst at 0.509 LSB, where the previous version's worst draw over the four corners was 0.494 LSB. With the higher V-I current the nominal INL of the model at ff_hot rose from 0.177 to 0.197 LSB (design note 54).

## Trim logic flow

The trim logic goes through the stock OpenROAD flow of the PDK by `flow/run.py` (`make flow`, the flow bench). The flow takes the PDK's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and repairs timing after the clock tree in its own POST_CTS_TCL step (SKIP_CTS_REPAIR_TIMING set). The script then extracts the routed logic again for each corner with the kit's reference OpenRCX rules, scaled to the kit's maximum RC (R x1.23, C x1.13) for the slow corner and to its minimum RC (R x0.77, C x0.86) for the fast one, and times the final database at each corner with OpenSTA, one corner loaded at a time with a 5 % derate, at the 100 MHz trim clock. The factors are the spread of the kit's Magic-derived maximum and minimum rule sets about their own nominal set over Metal1 to Metal5, because those sets sit about twice above the reference capacitance (0.530 against 0.241 pF on this block); `flow/rc_corners.tcl` gives each with its source. DEC is timed from the falling edge, and every output must settle 2 ns before the next falling edge, where the comparator evaluates. The logic testbench also checks that every trim code is reached, that opposite comparator answers give the opposite code, and that four taps trim in turn on one shared decision.

In the whole-IP benches trim_ctrl acts through `netlist/trim_logic.spice`. Its search (`rtl/trim_search.sv`) runs in Icarus through ngspice's d_cosim, and its weight override, the only combinational path from pins to the core, is simulated in the kit cells that the flow's synthesis maps it to. d_cosim can lose output changes when two groups of input changes fall in one time step, as weight pins from real drivers do on a CLK edge (design note 53).

## Runs outside CI

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges, with the three drawn blocks extracted and without mismatch. The corners are defined in `signoff/crossings/gustapweight.toml`, which CI does not run. Every row that these benches judge was met at all five (run of this version before the clean-clone run). The crossing of slow transistors at 1.08 V and 85 C with best-case passives gave 167.1 mV of full scale on the previous version, below the limit of 180 mV, which the 27 % higher V-I current now meets (design note 54); CI holds it in the row full_scale_bcs. The V-I device at the peak current is up to 75 mV into triode at ss with bcs passives, which the end-point nonlinearity (2.22 %) absorbs, and the full scale at ss, 85 C with bcs passives is the lowest of all runs (185.7 mV against the limit of 180).

| Figure | ff 1.08 V 85 C bcs | ff 1.32 V -20 C bcs | ss 1.08 V -20 C bcs | ss 1.08 V 85 C bcs | ff 1.32 V 85 C wcs |
|---|---|---|---|---|---|
| full scale, mV | 215.7 | 264.2 | 210.2 | 185.7 | 280.7 |
| weight INL, LSB | 0.18 | 0.20 | 0.15 | 0.14 | 0.24 |
| end-point nonlinearity, % | 0.77 | 0.31 | 2.22 | 1.83 | 0.24 |
| Vsd - Vdsat of the V-I device at the peak, mV | 19 | 220 | -62 | -75 | 214 |
| bandwidth with three further taps, GHz | 2.99 | 3.24 | 3.09 | 2.90 | 2.83 |
| largest trim step, LSB | 0.26 | 0.20 | 0.20 | 0.25 | 0.25 |
| residual after trim at +31 / -31, LSB | 0.13 / 0.13 | 0.10 / 0.10 | 0.09 / 0.09 | 0.12 / 0.12 | 0.12 / 0.12 |
| test-mode gain match | 0.017 | 0.012 | 0.020 | 0.020 | 0.015 |
| comparator decision at 0.5 mV, ns | 1.75 | 1.15 | 2.66 | 2.67 | 1.33 |

### Operating window and dynamic figures

`make operating_conditions` runs fullscale, inl and linearity with the input common mode 20 mV on either side of VCM and IBIAS 10 % off, alone and combined, at the four corners, and prints one table (108 runs, about 17 CPU minutes). `make operating_edges` bisects the full-scale edge in five steps each, in common mode at 126 uA and in IBIAS at +20 mV (about 3.5 CPU minutes). Every setting holds every row at every corner, both together too: +20 mV and 126 uA give the least full scale, 201.8 mV at ff_hot. `make operating_edges` therefore finds no edge inside the window and stops with that message, since full_scale holds at both ends of each search. `make dynamics` runs the settling and supply benches at the four corners (8 runs, about 12 CPU minutes): a weight change across the sign settles to 0.5 LSB in 1.10 to 1.87 ns, and 50 mV of supply moves the output at code +31 by 2.2 to 15.3 mV at DC. All three ran on this version before the clean-clone run.

### Four taps on one node

`make four_taps` runs four taps of equal polarity at +300 mV on one load at tt, ss_cold and ff_hot (four_tap bench, run on this version before the clean-clone run). The compression of the summed output against the sum of the taps alone, and the saturation margin of a conducting output unit of side B of the first tap (a probe unit held at its source and drain, because the extracted array renumbers its devices), are below. The bound on the sum of abs(w) that follows, 47, and its derivation are in the datasheet (taps sharing a load) and design notes 17 and 54.

| Codes | Sum abs(w) | Compression tt / ss_cold / ff_hot, % | Unit margin tt / ss_cold / ff_hot, mV |
|---|---|---|---|
| 31 15 0 0 | 46 | 2.73 / 3.14 / 2.62 | 93 / 165 / 40 |
| 31 16 0 0 | 47 | 2.77 / 3.22 / 2.66 | 85 / 157 / 32 |
| 16 16 15 0 | 47 | 6.67 / 6.70 / 6.76 | 102 / 171 / 48 |
| 31 23 0 0 | 54 | 2.73 / 3.50 / 2.49 | 25 / 99 / -24 |
| 31 27 0 0 | 58 | 2.37 / 3.48 / 1.95 | -12 / 64 / -59 |
| 31 31 0 0 | 62 | 1.61 / 3.30 / 0.84 | -52 / 28 / -98 |
| 14 14 14 12 | 54 | 9.84 / 9.56 / 10.09 | 57 / 124 / 6 |
| 16 16 16 14 | 62 | 11.44 / 10.97 / 11.81 | 1 / 68 / -45 |
| 31 31 31 0 | 93 | 8.78 / 13.27 / 4.30 | -259 / -159 / -313 |
| 31 31 31 31 | 124 | 22.49 / 28.16 / 12.91 | -369 / -249 / -464 |

`make model_four_taps` builds the model at tt, sums four taps on its one load, and prints its compression beside the four_tap bench's at every code set (about 4 minutes on two cores, run of this version before the clean-clone run). Within the bound of 47 the model is within 0.18 pp of the transistors, and up to a sum of abs(w) of 62 within 0.55 pp. The sets at 93 and 124 lie outside the model's tables, where the summing node passes the 0.75 V of the array tables, with the MSB output unit already out of saturation (design note 45).

| Codes | Sum abs(w) | Transistors, % | Model, % | Difference, pp |
|---|---|---|---|---|
| 31 15 0 0 | 46 | 2.73 | 2.80 | +0.07 |
| 31 16 0 0 | 47 | 2.77 | 2.83 | +0.05 |
| 16 16 15 0 | 47 | 6.67 | 6.85 | +0.18 |
| 31 23 0 0 | 54 | 2.73 | 2.82 | +0.09 |
| 31 27 0 0 | 58 | 2.37 | 2.43 | +0.06 |
| 31 31 0 0 | 62 | 1.61 | 1.63 | +0.02 |
| 14 14 14 12 | 54 | 9.84 | 9.75 | -0.09 |
| 16 16 16 14 | 62 | 11.44 | 12.00 | +0.55 |
| 31 31 31 0 | 93 | 8.78 | outside the model | |
| 31 31 31 31 | 124 | 22.49 | outside the model | |

`make four_tap_trim` runs four taps trimming in turn on one node through one Icarus image that holds four trim_ctrl instances (four_tap_trim bench at tt, about 13 minutes on one core on the previous version's machine), with input offsets of +1.4, -0.8, 0 and +0.6 LSB on the four taps. Each tap trims while the taps before it hold their codes at W = 0, and the table below gives the final trim codes and the offsets at codes +31 and -31 after all four have trimmed. Every residual at code +31, where the trim acts, is within 0.12 LSB against the limit of 1.5 LSB. The offsets sit at the V-I input, ahead of the sign switch, so at code -31 they return doubled against the trim (design note 28); the offset at code -31 is printed only, as for one tap. The figures below are from the previous version of the core. On this version the run was stopped after 47 CPU minutes on this machine without a result, so the four-tap trim is not recorded for the present core (design note 56).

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
| `make four_taps`, `make crossings`, `make four_tap_trim` | the runs outside CI above; the first two take a few minutes on 8 cores, the last did not finish on this version (design note 56) |
| `make layout` | draws the summing load, the V-I pair and the weighting array in Magic and writes their GDS under `build/layout/` |
| `make flow` | runs the trim logic through the stock OpenROAD flow and prints its violations and slacks |
| `make model_inl` | the weight INL from the model at every input level and both signs, at each corner |
| `make model_surface` | the transfer surface from the model over every input and code, at each corner, into `build/model/` |
| `make model_draws` | block runs with 40 mismatch samples each at tt, their sigmas, and the trimmed weight INL over 1,000 draws at each corner (about 10 CPU minutes) |
| `make model_four_taps` | the model's compression of four taps on one node beside the four_tap bench at tt |
| `make eye_plot` | runs the eye bench at tt and draws the equalized and unequalized eyes into `doc/eye.png` |
| `make test` | builds everything, runs the unit tests and the trim-logic testbench, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`make bench BENCH=inl CORNER=ss_hot` runs one bench at one corner while designing, and `make bench BENCH=currents CORNER=ff_hot` prints the peak DC current of every drawn net.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols; `vi_pair.sch`, `weight_array.sch`, `trim_dac.sch` and `comparator.sch` are typed out by the script of the same name beside them |
| `netlist/` | `gustapweight_core` (analog blocks of one tap), `trim_logic` (trim_ctrl with its search co-simulated in Icarus and its weight override in kit cells), `gustapweight_tap` (a tap with its logic), `gustapweight_node` (load, comparator, test mux) and `gustapweight` (one tap on one node), as SPICE subcircuits |
| `layout/` | one Magic script per drawn block, the EXTBlock step that the rppd GDS needs, and the plot script for `doc/` |
| `rtl/` | `trim_search.sv` (the search), `trim_ctrl.sv` (the search and the weight override of one tap), `trim_ctrl4.sv` (four controllers for the four-tap bench) and the self-checking testbench |
| `benches/` | ngspice decks of the sign-off benches; the whole-IP stimuli are typed out by `stimulus.py` |
| `measure/` | the figures computed from bench output (end-point line, INL, -3 dB point, product error, gain ratio) |
| `model/` | the Python model of a tap (`tap.py`) and of taps on one node (`node.py`), the model bench that builds it from block simulations, its records (`record.py`, `draws.py`) and the eye bench (`eye.py`) |
| `flow/` | the stock OpenROAD flow of the trim logic and its timing script |
| `scripts/` | `run_minutes.py`, which prints the minutes of every bench of a sign-off run |
| `signoff/` | sign-off configurations (`gustapweight.toml` for the IP, `sum_load.toml` for the drawn load alone), the locked limits and the open items |
| `tests/` | unit tests of the measurements, the model, the flow script and the trim logic, the planted faults in `tests/faults/`, and in `tests/cases/` the trim-logic smoke deck and three reset slips that the logic testbench must fail |
| `doc/` | datasheet, design review, design notes, `curves.py`, which draws the datasheet curves from a sign-off run (`make curves`), and `eye.py`, which draws the eye from the eye bench (`make eye_plot`) |

## Not done yet

The kit's latch-up rule LU.b and the wide-line spacing rules were to be measured by a script of the project's own. For the drawn blocks signoff's drc runs the kit's main and extra rule decks, which hold both rules. The project writes no check that signoff makes, so this item stays open (open item rule_scripts). No block limit is set yet for the array's share of the weight INL account (open item array_inl_budget). Both are in `signoff/pending`, and every other part of the specification is built. The list also holds two misses: the planted short load segments, which full_scale no longer catches (results above), and the CI budget of 150 CPU minutes, which the clean-clone run missed at 248.7 (CI time).
