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

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on the chip machine, together with ngspice 45 (with d_cosim for Icarus), xschem, Icarus Verilog and the IHP SG13G2 PDK under `PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is on the list of open items in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make main` | builds the cell netlists and the trim logic, then runs the function bench (whole IP with the trim logic acting) at the typical corner |
| `make test` | builds everything, runs the unit tests and the trim-logic testbench, then `signoff run` on every configuration in `signoff/`; `.ci/run` calls it |

`make bench BENCH=inl CORNER=ss_hot` runs one bench at one corner while designing.

## Contents

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols; `weight_array.sch`, `trim_dac.sch` and `comparator.sch` are typed out by the script of the same name beside them |
| `netlist/` | `gustapweight_core` (analog blocks of one tap), `trim_logic` (trim_ctrl co-simulated in Icarus), `gustapweight_tap` (a tap without a load) and `gustapweight` (one tap with the summing load), as SPICE subcircuits |
| `rtl/` | `trim_ctrl.sv` and its self-checking testbench |
| `benches/` | ngspice decks of the sign-off benches; the whole-IP stimuli are typed out by `stimulus.py` |
| `measure/` | the figures computed from bench output (end-point line, INL, -3 dB point, product error, gain ratio) |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the measurements and the planted faults |
| `doc/` | datasheet, design review and design notes |

## Not done yet

The kit's latch-up rule LU.b and the wide-line spacing rules were to be measured by a script of the project's own. No block is drawn yet, and once blocks are drawn signoff's drc runs the kit's main and extra rule decks, which hold both rules. The project writes no check that signoff makes, so this item stays open. Every other open item is in `signoff/pending`.
