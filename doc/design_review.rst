======================================================================
gustapweight design review
======================================================================

1. Scope
========

The plan of the tap (blocks, ports and budgets) was reviewed before any
design work against the specification and its locked rows. Ten faults were
found, each with a failing case, and the plan was corrected. A second
reading of the plan found five more cases, a review of the first cut
found thirteen more (section 4), and a review of the drawn core ten more
(section 5). This document keeps the tables with the
first-cut figure where one exists. Figures name the run that made
them. "First-cut sign-off run" means the run of the sign-off configuration
whose results are in the README, on schematics with estimated wire loads.

2. Findings of the first review
===============================

The table below gives each finding, the fix now in the design, and the test
or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, first-cut figure
   * - R1
     - NMOS sign switches after the array put about 80 fF per tap on the
       summing node, and four taps pull the -3 dB point to about 1.2 GHz.
     - serious
     - The plan moved the sign to transmission gates at the V-I inputs. The
       first cut measured those gates at about 210 ohm and the input pole at
       1.85 GHz, so the sign now selects one of two V-I pairs (straight and
       crossed inputs) through PMOS source switches. The summing node
       carries only array drains and the test-mux and comparator switches.
     - Row bandwidth at every corner, worst 2.55 GHz at ss_hot
       (clean-clone sign-off run).
   * - R2
     - At +300 mV the high side carries about three times IA and MA is
       pushed toward triode at ss_cold and 1.08 V.
     - serious
     - Headroom is budgeted at the peak current. The linearity bench
       prints Vsd - Vdsat of the device carrying the peak current at -300
       and +300 mV.
     - Rows full_scale and endpoint_nl at every corner (worst 196.6 mV at
       ss_hot and 2.40 % at ss_cold). The V-I device at the peak current is
       10 to 20 mV into triode at ss_cold and ss_hot (clean-clone sign-off
       run).
   * - R3
     - Units of 16 uA at L = 0.13 um match to about 10 %, so the INL over
       80 mismatch samples fails.
     - serious
     - Units of 2.6 um by 0.15 um with two fingers, each its own instance,
       22.6 uA at rest, sigma(I)/I near 3.5 % from the kit's 2.2 mV um.
     - Row weight_inl_mismatch, 20 samples at four corners, worst 0.60
       LSB (clean-clone sign-off run, pending).
   * - R4
     - Dump drains at VSS and output drains at the summing node bend the
       weight curve through channel-length modulation.
     - moderate
     - L raised to 0.15 um and the output drain shared between two fingers.
       The nominal bow fell from 0.67 to 0.34 LSB of the end-point step
       at +150 mV in the prototype.
     - Row weight_inl at every corner without mismatch, worst 0.25 LSB
       at ff_hot (clean-clone sign-off run).
   * - R5
     - The polarity was not closed end to end.
     - moderate
     - The wiring follows the plan's table. Every bench takes its LSB from
       its own run, and the measurement refuses a LSB that is not positive.
     - Row full_scale, the LSB check of every bench, and the unit tests of
       the measurements.
   * - R6
     - Four full-weight taps on one load push the summing node to 0.62 V
       and every unit into triode.
     - serious
     - The sum of abs(w) over taps that share one load is bounded at 54
       in the datasheet, from the peak current (case S4).
     - four_tap bench at tt, ss_cold and ff_hot (`make four_taps`),
       outside CI.
   * - R7
     - With the sign after the array the trim at +31 left other offsets
       uncorrected at -31.
     - moderate
     - With the sign at the V-I pair, the load, array and trim DAC offsets
       keep their polarity at both signs. The crossed pair has an offset of
       its own that the trim does not see.
     - Printed row offset_code_m31, 20 samples at four corners, worst
       1.33 LSB at ff_hot (clean-clone sign-off run).
   * - R8
     - Taps that share a node and trim together make the same decisions.
     - moderate
     - Taps trim one at a time. See case S3 for how the others are held.
     - four_tap_trim bench (`make four_tap_trim`), four taps trimming in
       turn on one node at tt.
   * - R9
     - A testmode bench with CLK stopped from the start sees only +31 or 0.
     - moderate
     - The testmode bench runs the start-up trim and stops CLK after
       TRIM_DONE.
     - Row test_gain at every corner, worst 0.11 at ss_cold (clean-clone
       sign-off run).
   * - R10
     - A 0.30 LSB trim step exceeds 0.4 LSB at ss_hot with 2 % DAC units.
     - moderate
     - Step near 0.27 LSB, DAC units biased from VCM so the step follows
       the V-I current.
     - Row trim_step, 20 samples at four corners, worst 0.35 LSB at
       ff_hot (clean-clone sign-off run).

3. Cases from the second reading
================================

The cases below were checked by the shortest run that shows each one.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 50

   * - No.
     - Case
     - Result
     - Fix or state
   * - S1
     - With the sign ahead of the array, an offset that does not reverse
       with the sign shows as weight INL at code 0.
     - holds
     - The inl bench at +150 mV with the trim at mid-scale gave an INL
       shape that peaks near code 0. In the first sign-off run 15 of 80
       samples exceeded 0.5 LSB (worst 0.91 LSB). Lengthening the V-I pair
       to 0.2 um cut this to 4 of 80 (worst 0.60 LSB, clean-clone sign-off
       run). The third attempt (balanced trim mid code, larger load
       resistors, V-I devices from unit instances) brought the worst of
       the 80 samples to 0.38 LSB (notes, entry 11).
   * - S2
     - The core rows are held on schematics, not on the extracted core.
     - fixed
     - The summing load, the V-I pair and the weighting array are drawn in
       Magic, and every row simulates their extracted netlists. The ac
       bench's three further tap cores use the same extracted blocks.
   * - S3
     - Holding a trimmed tap in reset while the next one trims erases its
       trim.
     - holds
     - The datasheet rule is that only untrimmed taps are held in reset.
       Trimmed taps stay out of reset with W = 0 and TEST_EN low, where
       every unit of the array dumps its current and the comparator is
       isolated. The four-tap run is on the pending list.
   * - S4
     - The bound of 62 on the sum of abs(w) uses the resting current, not
       the peak current at +300 mV.
     - fixed
     - With one tap at +31 and +300 mV the high summing node sits at 0.23
       to 0.24 V, and at a sum of 62 (two taps at +31) the MSB output unit
       is 36 mV into triode at ff_hot (four_tap bench), so 62 does not
       hold. The datasheet bound is 54, where that unit keeps 27 mV of
       saturation margin at ff_hot. The compression of the summed output
       at 54 is up to 8.3 %, most of it from the output resistance of the
       array units at mid codes (datasheet, taps sharing a load).
   * - S5
     - Every tap contains its own load, so joined taps divide the load.
     - fixed
     - gustapweight_tap is the tap without a load, and gustapweight is one
       tap with sum_load. Further taps join SUMP and SUMN as
       gustapweight_tap.

4. Findings of the review of the first cut
==========================================

The first cut was read as a design review and measured on cases outside
CI, and the revised plan was read once more. The table below gives each
finding, the fix in this version and the run that covers it. "Hand run"
means signoff sim of the named bench at the named corners on this version,
on the schematics with the summing load extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R11
     - A further tap joined as gustapweight_tap brought its own comparator
       switches and test mux onto the node, which took the -3 dB point at
       ss_hot to 2.37 GHz.
     - serious
     - Load, comparator, test mux and the OR of the comparator requests
       form gustapweight_node. gustapweight_core and gustapweight_tap put
       only array drains on SUMP and SUMN, and gustapweight is one tap on
       one node.
     - Row bandwidth with three tap cores on the node, 2.71 GHz at ss_hot
       (hand run of ac).
   * - R12
     - The trim DAC had no wire estimate on SA and SB.
     - serious
     - 10 fF on each in the trim DAC schematic, and the bandwidth budget
       set again (notes, entry 10).
     - Row bandwidth, same run.
   * - R13
     - A wide V-I device drawn as one instance keeps the kit's 2 nm length
       error in full.
     - serious
     - Each V-I device is 11 instances of 9.8 um by 0.2 um, the replica 2,
       and every trim unit 6 segment instances.
     - Row weight_inl_mismatch, 20 samples at four corners, worst 0.38
       LSB at ss_hot and ff_hot (hand runs of inl).
   * - R14
     - Trim code 10000 put 16 units into SA and 15 into SB.
     - moderate
     - A fixed half unit into SB and a half unit steered by TH, so code
       10000 with TH low is balanced.
     - Output at code 10000, zero input and +31 is 36 uV at tt (hand run
       of trimdac, nominal); row weight_inl_mismatch.
   * - R15
     - The replica's switch copy was 1:5 while the replica carries 1:10 of
       the pair current.
     - moderate
     - The copy carries the replica's ratio (1:11 of a 240 um source
       switch, with 11 V-I units against 2 replica units), and full scale,
       output pole and headroom were set again at ss (notes, entry 10).
     - Rows full_scale (198.9 mV at ss_hot), endpoint_nl (2.17 % at
       ss_cold) and trim_step (0.29 LSB at ss_hot), hand runs.
   * - R16
     - A trim DAC with no current passes every row.
     - moderate
     - The trimdac measurement fails unless every step from one code to
       the next lowers the output by more than 0.1 LSB (the smallest step
       is 0.17 LSB in the worst of 20 samples at ss_cold), and prints the
       trim range in LSB.
     - Row trim_step, 20 samples at four corners, and the unit tests of
       the measurement.
   * - R17
     - The residual sat half a step high in every sample.
     - moderate
     - The half unit steered by TH follows TRIM_DONE and moves to SA after
       the last decision, which centres the residual (notes, entry 12).
     - Row trim_residual, 20 samples at four corners.
   * - R18
     - The comparator is a double-tail design, not the PMOS-input
       StrongARM that the specification names.
     - moderate
     - A static PMOS preamplifier now precedes a PMOS-input StrongARM
       latch (notes, entry 16).
     - comparator_offset bench at the trim and test-mode common modes, by
       hand, 40 samples at tt; rows trim_residual and trim_step.
   * - R19
     - CMP_OUT is never simulated, and the function measurement accepts a
       run that stopped early.
     - moderate
     - The testmode bench runs CLK at +20 and -20 mV at code +31 in test
       mode and fails on a wrong CMP_OUT decision. The function, trim and
       testmode measurements fail on a missing, extra or out-of-order
       scheduled state, with one schedule shared by the stimulus writer
       and the measurement.
     - Rows test_gain and function at every corner, and the unit tests of
       the drivers on synthetic waveforms.
   * - R20
     - A further tap had no way to request the comparator or read its
       decision.
     - serious
     - gustapweight brings out DEC and takes CMP_REQ_IN, ORed with the
       tap's CMP_REQ at the node.
     - Four taps trimming in turn on one node, outside CI (README,
       four_tap_trim).
   * - R21
     - Three gustapweight_tap cells on the ac bench would need four Icarus
       images in one ngspice process.
     - moderate
     - The ac bench loads three gustapweight_core at code 0, each with its
       own bias and inputs at its own VCM.
     - Row bandwidth.
   * - R22
     - CI took 77 minutes on 8 cores.
     - serious
     - The inl bench is one dc sweep, the trimdac bench a staircase
       transient, and the whole-IP transients take a 0.25 ns print step,
       the trim and testmode benches at reltol 1e-3 (notes, entries 9
       and 13).
     - The clean-clone CI run, timed in the README.
   * - R23
     - The summing load was the largest single term of the INL at code 0.
     - serious
     - Each load resistor is two 6 um segments of 4.9 um, drawn D P N N P
       D between dummies, at about eight times the first cut's area.
     - Row load_match of the sum_load configuration, 0.25 % sigma over 40
       samples at tt; row weight_inl_mismatch.


5. Findings of the review of the drawn core
===========================================

The design with its three drawn blocks was read against the kit's DC
current limits and the extracted netlists, and its measurements, logic
testbench and planted faults were read with short runs. The table below
gives each finding, the fix in this version and what covers it.
Peak currents come from the currents bench at ff_hot, the corner of the
highest current, and the density of every drawn net is in the datasheet
(section 8).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, figure
   * - R24
     - The array's SA, SB, OA and OB spines were 0.2 um of Metal4 for a
       whole side's current, up to 2.36 mA (11.8 mA/um against 2), and
       the row taps were single via2 and via3 cuts.
     - serious
     - Spines of up to 1.58 um, narrowing with the current they carry,
       output spines on Metal4 and source spines on Metal5, row straps
       tapered from their spine end, and via arrays of 2 to 6 cuts. Every
       size has its current beside it in the script.
     - Datasheet current table (at most 75 % of a limit); drc and lvs of
       weight_array; row bandwidth.
   * - R25
     - Every V-I join was a single cut, and CS1 and CS2 were pinned at one
       of their two joins, so the active pair's 2.26 mA crossed one cut
       of 0.4 mA.
     - serious
     - Source joins of 1 um Metal4 with 5-cut arrays, the two joins of a
       net tied on Metal5 with the pin at the centre, SA and SB joins of
       1.5 um.
     - Datasheet current table (at most 74 %); drc and lvs of vi_pair.
   * - R26
     - The dump current, up to 2.5 mA, left the array through single cuts
       and ran round the substrate-tie ring to the one VSS pin.
     - moderate
     - A metal-only VSSD bus of 1.8 um Metal5 with its own pin, tied to
       VSS in gustapweight_core. The ring carries no current.
     - Datasheet current table; lvs of weight_array (12 ports).
   * - R27
     - SUMP's strap ran round SUMN's, 0.56 ohm more on the SUMP side, an
       offset that the capacitance-only extraction cannot see.
     - moderate
     - Each segment has its own strap of equal squares and cuts, 0.875 ohm
       a side from the drawn shapes (notes, entry 37); the VSS pin sits on
       the plate that collects the segment ends.
     - Drawn shapes; row weight_inl_mismatch.
   * - R28
     - The model's poles came from single-ended probes, and its bandwidth
       was 23 % above the ac bench.
     - moderate
     - Differential probes and the input pole of the V-I pair behind
       50 ohm. The runs show the same C_S and C_sum from either probe
       (338.45 and 264.69 fF at tt), and the gap was the missing input
       pole (9.33 GHz at tt), which brings the model from 3.09 to
       2.85 GHz (notes, entry 44).
     - Row model_bandwidth of the project, 0.40 % at tt against the core's
       2.84 GHz (limit 10 %).
   * - R29
     - model_nl_match cannot see the model's unit-weight tables, and the
       model had no input for unit-weight errors or the V-I offset.
     - serious
     - The model bench runs the core's inl deck and compares the INL at
       every code. Mismatch enters as errors of the array bits, V-I
       pairs, load and trim sources, drawn from the block runs.
     - Row model_inl_match of the project, 0.004 LSB at tt (limit 0.1);
       unit tests of the draws.
   * - R30
     - Three slips of the reset style in trim_ctrl passed the logic bench,
       because every reset in it spanned two clock edges.
     - moderate
     - The bench restarts the trim with RST_N pulses of 1, 3 and 8 ns that
       span no clock edge, after every edge of the sequence and after
       TRIM_DONE, each followed by the full per-edge check. Each slip is a
       test patch that must fail the bench (665, 665 and 823 failures).
     - Row logic_bench; unit tests of the trim logic.
   * - R31
     - The INL accepted a sweep of odd codes alone, the end-point
       nonlinearity any three points, and the INL test of both orders put
       the larger error last each time.
     - moderate
     - The INL fails unless every code from -31 to +31 was measured, the
       linearity unless all 61 inputs were, and the worst-keeping figures
       are tested with the larger error first in one case.
     - Unit tests of the measurements.
   * - R32
     - The three analog planted faults were all edits of layout scripts.
     - moderate
     - A circuit fault in the sign switch schematic (MS1 typed 48 um in
       place of 480 um), caught by full_scale, and one in the trim DAC
       schematic (one unit of bit 3 on the tail of bit 4), caught by the
       DAC's own row trim_dac_dnl and by the model's trim step.
     - [[fault]] entries.
   * - R33
     - The extraction draws the kit's per-instance length error per
       finger, where the schematic draws it per unit.
     - minor
     - pair_match and array_inl run once on the schematic device list
       (notes, entries 39 and 40).
     - Notes.
   * - R34
     - Weight changes on CLK edges from buffered pins were lost in the
       logic's simulation view (13 of 20 at tt).
     - major
     - The weight override is drawn in kit cells outside the co-simulation.
     - Row weight_follow.
   * - R35
     - Full scale at ss, 1.08 V, 85 C with best-case passives was
       167.1 mV.
     - major
     - 27 % more V-I current from a narrower replica, source switches of
       480 um.
     - Row full_scale_bcs; make crossings.
