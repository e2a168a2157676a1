======================================================================
gustapweight design notes
======================================================================

Each entry records a design failure met while building the tap, with its
cause and the fix. Figures name the run that produced them. Runs marked
"prototype" used a hand-typed SPICE copy of the core in a scratch folder at
the typical corner, before the xschem cells existed, and are not kept.

1. PMOS transconductance below the estimate
===========================================

The plan sized MA and MB for a PMOS K' near 150 uA/V2. The devices bench
(square-law fit of W = 10 um, L = 0.2 um at 100 and 400 uA, source at the
well, abs(Vds) = 0.6 V, hand runs at each corner) gives 66 uA/V2 at tt, 73 at
ss_cold, 54 at ss_hot and 61 at ff_hot, with abs(Vth) of 0.37, 0.45, 0.38 and
0.28 V. The NMOS gives 200, 233, 157 and 163 uA/V2 and 0.30, 0.39, 0.30
and 0.20 V. MA and MB were therefore made 64 um wide at L = 0.13 um for
700 uA at about 0.2 V of overdrive (later 98 um at 0.2 um, see entry 6).

2. Sign switch at the V-I inputs limits the bandwidth
=====================================================

Transmission gates of 8 um NMOS and 16 um PMOS at the gates of MA and MB
measured about 210 ohm on and put the input pole at 1.85 GHz, so the
-3 dB point at code +31 with three further taps was 1.40 GHz at tt
(prototype). MA alone is 78 fF of gate capacitance, so a 10 GHz input pole
leaves no room for switch resistance or switch capacitance at any size.

The fix is the fallback that the plan names. A second V-I pair (MA2, MB2)
takes the crossed inputs, and PMOS source switches of 120 um (about 20 ohm)
power one pair at a time from VDD. No switch is in the signal path at the
input or at the summing node. The replica carries a 1:5 copy of the source
switch, so VCM includes its drop. The same prototype then reached 3.66 GHz
at tt. The cost is about 40 mV of headroom at the peak current, 12 % of the
V-I gain through source degeneration, and a second pair whose offset is not
the one that the start-up trim cancels.

3. Weight INL bow from channel-length modulation
================================================

Single-finger units of 3.8 um by 0.13 um gave a nominal bow of 0.67 LSB at
+150 mV (prototype, tt), because the output units sit at the summing-node
voltage and the dump units at VSS. The bow is zero at codes 0 and 31 and
largest near codes 10 and 21. Units of 2.6 um by 0.15 um with two fingers
and the drain shared on the output side gave 0.34 LSB and, with less drain
capacitance on the summing node, 3.66 GHz instead of 2.47 GHz (prototype,
tt). Units of 3.3 um by 0.2 um gave 0.21 LSB but 2.49 GHz at ss_hot.

4. Test-pin settling in the testmode bench
==========================================

The first testmode schedule held every state for 12 ns in test mode. The
two states after a full-swing step (the start of test mode, and the turn
from +300 mV to -300 mV at code +31) had not settled on 10 pF, which gave a
ratio of 0.97 at code +31 (testmode bench by hand at tt, with a resistor in
place of the comparator). Those two states are now held four times as long.
The pass gates were also widened from 2 um to 6 um to shorten the time
constant on the test pins to about 3 ns at tt (2.6 to 4.35 ns at ss_cold,
entry 18).

5. ngspice control-language traps
=================================

An expression that holds two @-references to PSP operating-point values is
dropped without an error, so each reference takes a let of its own. A
vector made after an analysis belongs to that analysis's plot and is gone
from the next one, so loop variables are made before the first analysis and
each figure is printed right after its own analysis.

6. Weight INL under mismatch from V-I length mismatch
=====================================================

In the first sign-off run (MA and MB at 64 um by 0.13 um, R_L = 150 ohm),
15 of the 80 mismatch samples of the inl bench exceeded 0.5 LSB, the worst
at 0.91 LSB (ff_hot, sample 18). The INL shape peaked at code 0, so the
cause was an offset that keeps its sign when the weight changes sign. The
offset before trim reached 1.69 LSB and the residual at code -31 after the
trim 2.49 LSB, far above the 0.2 LSB that the kit's 2.2 mV um threshold
figure gives for the V-I pairs. At L = 0.13 um the kit's length mismatch
dominates the current mismatch of MA and MB.

MA, MB, MA2 and MB2 were lengthened to 0.2 um (98 um wide, the replica
19.6 um), which cut sample 18 at ff_hot from 0.91 to 0.38 LSB and the
residual at -31 of sample 12 at ff_hot from 1.66 to 0.93 LSB (hand runs
with the sign-off seeds). The longer pair lowered the bandwidth at ss_hot
from 2.64 to 2.44 GHz, so R_L was lowered from 150 to 130 ohm, which gave
2.61 GHz and a full scale of 196 mV at ss_hot (hand runs). The shorter
replica threshold then moved the trim step at ff_hot to 0.34 LSB, so the
trim unit was narrowed from 7.7 to 7.0 um, giving 0.18 LSB at ss_cold and
0.31 LSB at ff_hot (hand runs of the trimdac bench, nominal).

In the sign-off run of the clean clone with these changes, 4 of the 80
samples still exceed 0.5 LSB, the worst at 0.60 LSB (ff_hot, sample 19),
again with the shape of an offset that keeps its sign. The row stays on the
list of open items after these two recorded attempts. An offset that
reverses with the sign, or a trim that holds at both signs, is the next
step.

7. Comparator offset of the single-stage StrongARM
==================================================

A PMOS-input StrongARM at the trim common mode (0.12 V) and 1.08 V had too
little gain ahead of its latch (about 1.2 to 1.7), because the input pair
entered triode before the NMOS latch turned on, and the tail step kicked
the gates behind the isolation switches by 0.24 V. Its offset sigma was
about 2.5 mV at tt, against 4 mV for the worst of the samples (block runs
in a scratch folder). The cell is now a two-stage dynamic comparator: a
PMOS-input dynamic preamplifier with 32 um by 1.5 um inputs, an NMOS-input
latch and a NOR latch for DOUT, with a 0.5 pF gate capacitor on each
internal input to absorb the kick. Its offset is 1.11 mV sigma and 2.89 mV
worst over 40 fixed-seed samples at tt (comparator_offset bench). At 0.35 V
common mode and ss_hot its decision takes 2.52 ns, just over the half
period at 200 MHz, so the trim clock should stay at 100 MHz for common
modes above the trim point.

8. Trim DAC unit tracking and switch saturation
===============================================

A single 1 um long unit source gained 28 % against the short-channel
replica at ss_cold, which would break the 0.4 LSB step limit, so each unit
is a stack of short segments (first nine of 0.13 um, now six of 0.2 um, the
replica's length, see entry 10). With the steering gates at VSS
the switches sat in triode and added about 6 fF per unit to SA and SB, so
the on level is an internal node at 0.2 VDD from an rppd divider. At ss the
units then sit below their knee, which costs about 8 % of their current
there (block bench runs in a scratch folder).

9. Operating points of the static benches fell back to gmin stepping
===================================================================

Every op of the whole core, started from zero, failed its first Newton
attempt and went through dynamic gmin stepping, so one inl run (64 points)
cost about 2 CPU minutes at tt (40 CPU minutes for the 21 runs of one
corner, signoff sim of inl at tt). The weight and the trim code are now one
source each in the core harness, with the bits as logic levels derived
from it, and the inl bench is one dc sweep of the weight that starts each
point from the last. It gives the same outputs to six digits and costs
about 25 CPU seconds a run. The same sweep of the trim code still falls
back to gmin stepping at every code (75 CPU seconds a run), so the trimdac
bench drives the trim code with a ramp in a transient instead, each code
held 4 ns and read 0.2 ns before its end. That costs about 26 CPU seconds
and agrees with the dc sweep within 10 uV at tt. At reltol 1e-3 the same
transient moved the largest step from 0.24 to 0.33 LSB, so it keeps 1e-4.

10. Replica ratio, load area and the bandwidth budget
=====================================================

The replica's source-switch copy carried 1:5 of the switch current while
the replica carried 1:10 of the pair current, so IA was 618 uA at tt. With
the V-I devices built from unit instances (2 replica units against 10), a
1:10 copy, and the load resistors grown to 12 um by 5.4 um, full scale rose
to 221 mV at tt and 201.5 mV at ss_hot, but the -3 dB point at ss_hot with
three tap cores on the node was 2.67 GHz, under the 2.7 GHz target for the
schematics (signoff sim of fullscale and ac, no mismatch). The wider load
also fell from 134 to 123 ohm at the same squares, because the kit's end
resistance falls with width. The fix takes more current and less load: 11
units a V-I device (IA near 770 uA, replica 1:5.5, switch copy 1:11 of a
source switch widened to 240 um for headroom), load length 4.9 um, and a
10 fF wire estimate on SA and SB in the trim DAC. That gave 198.9 mV and
2.71 GHz at ss_hot. The linearity bench at ss_cold, run with 11 units but
before the load length changed, gave 2.17 % end-point nonlinearity with the
V-I device at the peak current 35 mV into triode, and the clean-clone
sign-off run gives 2.15 % with the final load. The trim DAC units moved
to six 6.8 um by 0.2 um segments to follow the 0.2 um replica, which also
cut the core by about 90 devices.

11. Weight INL under mismatch, third attempt
============================================

Architecture 4.3 splits the first cut's INL at code 0 by block: the load
resistors (0.14 LSB sigma), the V-I pair's per-instance length error (0.13)
and the trim DAC's unbalanced mid code (0.12 LSB in every sample). The third
attempt took all three levers: a fixed half unit into SB and a half unit
steered by TH, so code 10000 with TH low puts 16 units into each side; load
resistors of about eight times the area; and V-I devices of 11 unit
instances each. The worst of 20 samples is now 0.34 LSB at tt and ss_cold
and 0.38 LSB at ss_hot and ff_hot (signoff sim of inl at each pair of
corners, 20 samples each), against 0.60 LSB before.

12. Residual of the trim sat half a step high
=============================================

The search keeps a bit while SUMP is above SUMN, so it ends between the
comparator's trip point and one step above it, half a step high on
average. The half unit steered by TH moves from SB to SA when TRIM_DONE
rises, which lowers the output by half a step and centres the residual on
the trip point. At tt without mismatch the residual is 0.12 LSB at both
weight signs, with a step of 0.24 LSB (trim bench).

13. Cost of the whole-IP transients
===================================

One trim run cost 227 CPU seconds at tt with a 20 ps print step, which is
also the largest time step, and 80 of them would take most of the CI
budget. A 0.25 ns print step cut it to 109 s, stopping the clock after the
search and shortening the states after it to 10 ns cut it to 80 s, and
reltol 1e-3 to 40 s on an idle machine, with every figure within 0.001 LSB
of the reltol 1e-4 run on the same schedule (runs of the trim deck by hand
at tt). The testmode bench takes the same print step and reltol 1e-3: at tt its
gain-match ratio was 0.0559 against 0.0562 at reltol 1e-4, in 377 against
782 CPU seconds. The function bench takes the coarser print step and keeps
reltol 1e-4.

14. Summing load drawn in Magic
===============================

Magic writes no EXTBlock (111/0) over rppd, so lvs found no resistor while
drc passed; a short KLayout step adds it as the poly grown by 0.18 um. A
tap ring painted as contact area alone failed Cnt.c and Cnt.g2, because
Magic places cuts only 0.03 um inside it, so the diffusion is painted
0.5 um wide with the contact area inside. The rppd generator's own guard
ring leaves no room for straps, so the script draws its own ring. Magic's
start-up seeds its random generator at random, so the script fixes the
seed before it writes the GDS.

15. Sparse matrix factoring dominated the whole-IP runs
=======================================================

The clean-clone CI took 246 CPU minutes against 200, half of it in the 80
trim runs. ngspice's resource report of one trim run at ss_cold gave 99 s,
of which 42 s went to factoring the matrix in the default Sparse 1.3
solver over 2081 time points and 8947 iterations. The KLU solver factors
the same matrix in 1.9 s: the trim run took 62 s, with the same offset
before the trim (0.0196), residual (0.1027), offset at -31 (0.1028) and
final code 16. The trimdac run at ss_cold fell from 44 s to 19 s with the
same largest step (0.2177 LSB). At tt, power (2.385 mW), ac (3.027 GHz),
fullscale, linearity and inl gave the figures of Sparse runs beside them to
five digits; function gave 0.3793 LSB (0.38 in the last clean-clone run) and
testmode 0.0559 (as in design note 13). Fix: KLU for every deck through the
configuration's options. The noise deck keeps Sparse 1.3: ngspice 45 stops
.noise under KLU ("Noise simulation is not (yet) supported with 'option
KLU'"). (Hand runs of each deck, one corner each.)

16. PMOS-input StrongARM behind a static preamplifier
====================================================

A PMOS-input StrongARM at the trim common mode has little gain ahead of its
latch, because its pair leaves saturation before the cross-coupled devices
turn on (entry 7). The cell now places a static PMOS preamplifier ahead of
the StrongARM: 4 units of 30 um by 0.6 um a side into 10 kohm rppd loads,
with a gain of about 6 at tt, which lifts the latch inputs to about 0.33 V,
where the StrongARM pair stays saturated long enough for its own gain to
divide the latch offset. A NAND latch holds DOUT through the reset phase.
The preamplifier draws current only while EN is high. Over 40 fixed-seed
samples at tt the offset is 0.49 mV sigma and 1.27 mV worst at the trim
common mode (0.09 V), and 0.49 mV sigma and 1.26 mV worst at the test-mode
common mode (0.25 V), 0.18 LSB at tt. It decides at 0.5 mV overdrive in
1.76 ns at tt and 2.73 ns at ss_hot (comparator_offset bench, run by hand
at each corner, samples through a scratch row that is not committed). The
ss_hot figure is longer than the 2.5 ns half period of a 200 MHz clock, so
CLK stays at 100 MHz. Enabled, the inputs load each summing node with about
0.42 pF, and isolated with 3 fF.

17. Four taps on one load at a sum of abs(w) of 62
==================================================

The plan bounded the sum of abs(w) over taps on one load at 62. With two
taps at +31 and +300 mV the high summing node reaches 0.46 V at ff_hot,
and the MSB output unit of side B is 36 mV into triode. One tap at code
31 leaves it 183 mV of margin at ff_hot, and each further 31 of the sum
takes about 219 mV, so the margin is gone near 57. Fix: the datasheet
bound is 54 (27 mV margin at ff_hot). Separately, sets of taps at mid codes
compress by 8 to 9 % at 54 and 62, because the units' output resistance
at 0.15 um lets the dump units at VSS take a larger share as the node
rises. That is stated in the datasheet and not mended here: a longer unit
would add capacitance to SA and SB, and the bandwidth at ss_hot (2.72 GHz)
is already close to its 2.7 GHz target (four_tap bench at tt, ss_cold and ff_hot, `make four_taps`).

18. Test-pin settling at ss_cold
================================

At ss_cold the test pins settle into 10 pF with a time constant of 2.6 ns
near zero output and 4.35 ns at full scale, so a 12 ns hold leaves up to
0.08 LSB of a one-code step at code +31 (exponential fit to the last 6 ns
of each state of the testmode bench at ss_cold, by a script that is not
kept). Both sweeps step the output up one code at a time, so the lag is
nearly equal at +300 mV and -300 mV and drops out of the test gain (0.103
at ss_cold). The hold stays at 12 ns.

19. The trim logic smoke deck never ran
=======================================

tests/cases/trim_logic_smoke.sp named the Icarus image through $ROOT,
which only signoff fills in, and no CI step ran it, so it could not fail.
Fix: the unit tests run it from a copy with the paths written in, at
+7.1 mV (code 18) and -9.4 mV (code 11), codes worked out in the test. A
swap of trim bits 0 and 1 at the logic outputs (scratch copy, not kept)
ends at code 17 at +7.1 mV and fails it.

20. Load on SA and SB from the drawn V-I pair
=============================================

The first drawing of the V-I pair put 43 fF on SA, and the ac bench gave
2.669 GHz at ss_hot, under the 2.7 GHz target. About 23 fF of it was the
generator's full-width drain and source contact strips, which face each
other inside every unit (0.52 fF a side a unit in Magic's extraction), and
8 fF came from an SA strap on Metal2 beside the source strap. SA and SB
moved to Metal3 beyond the strip ends, the source straps were spaced away,
and the units' diffusion contacts were cut to half their width, which
leaves a few ohms of diffusion in series that the capacitance-only
extraction does not model. SA now carries 24.7 fF, and the bandwidth is
2.757 GHz against 2.764 GHz for the schematic without wire estimates (ac
bench at ss_hot on the extracted pair). The first LVS found GA and GB on
no device, because the Via2 area on the 0.28 um gate pads was 0.18 um
tall, under the 0.2 um that Magic needs to place a cut. Margins of
0.04 um fixed it. The generator also leaves a 0.15 um Metal1 notch between
the two gate pads of a unit drawn with gate vias (M1.b), which the script
fills.

21. Device probes on an extracted block
=======================================

The linearity bench read Vsd and Vdsat of MA1 and MB1 by their schematic
names, which the extracted netlist does not keep, so the end-point row was
not measured on the drawn pair. A probe unit of the same size is now held
at the terminal voltages of MA1 and MB1 by ideal sources and gives the
same figures: at ss_cold the old and the new deck both give -33.7 mV of
margin and 2.149 % (linearity bench on the schematic, and on the extracted
pair).

22. Array bandwidth fell with the first drawn array
===================================================

The first drawn weighting array gave 2.48 GHz at ss_hot against 2.71 GHz
on the schematic. Extraction found 31 fF on OA and 60 fF on SA, because
the generator's full-height contact stripes put every output stripe beside
two source stripes, and the VSS and source straps ran side by side on
Metal2. Each stripe's contacts are now cut back to the band of its own via,
the output strap is Metal3 at the row edge, VSS is one Metal3 strap in each
OFF channel and the spines stand apart. OA carries 17.8 fF and SA 22.1 fF,
and the bandwidth is 2.79 GHz (ac bench at ss_hot on the extracted array).

23. The planted wrong-bit fault lost its effect
===============================================

The planted fault wired one array unit to the wrong bit in the schematic.
Once every row simulated the extracted array, the patch still applied but
no row read the patched schematic, so weight_inl no longer failed. The
slip is now planted in layout/weight_array.tcl, where the centre slot of
the top row is drawn on the bit 0 gates, and weight_inl reads 0.918 LSB at
tt (inl bench on the patched layout).

24. KLU on the extracted blocks
===============================

With the V-I pair and the array extracted, the testmode runs of the
clean-clone CI took over 30 minutes each, against about 4 minutes on the
schematics. The first 150 ns of the tt deck took 13052 Newton iterations
under KLU and 7031 under Sparse 1.3 for the same 1747 time points (88.6 s
against 53.8 s), while a trim run at ss_cold still gained from KLU (75 s
against 108 s, 10474 against 7159 iterations). Runs of the CI's own decks
by hand, with the solver option changed alone.
Fix: the testmode deck keeps Sparse 1.3. At tt it then ran in 518 s alone
with a gain-match ratio of 0.0479, against 0.0484 under KLU in the CI run,
with the same 8 CMP_OUT decisions (testmode bench by hand). The change
came after the clean-clone CI run, which still ran testmode under KLU.

25. Newton iterations under KLU and the cost of CI
==================================================

The clean-clone CI of the drawn core took 304 CPU minutes against 200.
ngspice's resource report of the trim deck at tt gave 13506 Newton
iterations for 2118 time points under KLU (89 s), against 6977 under
Sparse 1.3 (46 s), and KLU warned of a singular matrix at the PSP devices'
internal noise nodes. The same warning stopped the inl sweep of one
mismatch sample (ff_hot, sample 16) at code 12. A shunt of 1 Tohm on every
node (rshunt=1e12) gave 6978 iterations in 42 s with the same offsets to
1e-6 LSB, and the inl sweep of that sample finished with the INL of the
Sparse run (0.2082 LSB). In binary order the inl sweep changed up to five
bits a step and fell back to gmin stepping at nine of its 63 points; in
Gray order, with the code read back from the bit levels, it cost 14 s
against 73 s at ss_cold (sample 1) with the same INL to 0.0001 LSB. Power fell from 283 s to 104 s (2.3853 mW
both), and function from 294 s to 163 s, and to 96 s at reltol 1e-3 with
0.3845 against 0.3834 LSB. The testmode deck under KLU with the shunt took
404 s at tt (gain-match ratio 0.0479, 8 decisions). The trim code's dc
sweep still falls back to gmin stepping at 18 of 32 codes in Gray order,
so trimdac keeps its staircase transient. (Runs of the CI's decks by hand
at one corner, one option changed at a time.)
Fix: rshunt=1e12 in the options of every configuration that runs KLU, the
inl sweep in Gray order, function at reltol 1e-3, and testmode on KLU.

26. V-I pair match limited by threshold mismatch
================================================

The drawn V-I pair gave 0.785 % sigma of the MA1 and MB1 current mismatch
against the 0.75 % of pair_match (40 samples at tt). With one term of the
kit's mismatch model on at a time, the extracted pair gave 0.60 % from
threshold, 0.18 % from length, 0.09 % from mobility and 0.02 % from width
(pair bench, 300 samples each). More unit instances cut only the length
term, and the extraction already gives every finger its own draw. The units
were lengthened from 0.2 to 0.24 um at the same W/L (11.76 um in two
fingers), which keeps IA, Vov and the replica ratio and gives 1.44 times
the gate area. The expected sigma fell from 0.68 % to 0.58 % (800
samples), and the row reads 0.706 % on its 40 seeds. The larger gates load
the 50 ohm source, so the bandwidth at ss_hot fell from 2.85 to 2.65 GHz
(ac bench on the extracted pair). A 0.26 um unit gave 0.51 % but only
2.55 GHz, so 0.24 um was kept. This is the second recorded attempt on the
row; the first was the pair drawn in entry 20, at 0.785 %.

27. Trim DAC segments follow the replica length
===============================================

The trim DAC's unit stacks are built from segments of the replica's
channel length, so that they carry its halo threshold (entry 8). With the
replica at 0.24 um the 0.2 um segments no longer did. Segments of 0.24 um
at the old width of 6.8 um raised every step by about 9 % (0.249 LSB at tt,
0.272 at ss_hot, trimdac bench nominal), so the width went to 7.5 um,
which gives 0.230, 0.208, 0.255 and 0.235 LSB at tt, ss_cold, ss_hot and
ff_hot against 0.227, 0.200, 0.254 and 0.243 with the 0.2 um segments.
The trim bench then gave residuals of 0.10 to 0.12 LSB at the four corners
(trim bench nominal).

28. Four-tap trim bench drove its buffers backwards
===================================================

The four-tap trim bench took about 31 Newton iterations per time point and
did not finish within 60 minutes at tt. Each tap's kit buffers had their
output on the controller's bridged net and their input on the core's code
pin, because sg13g2_buf_2 takes its output first, so every weight and trim
pin of the four cores floated and TRIM_DONE never rose. With the shunt of
entry 25 the run finished in 782 s and showed it (TRIM_DONE at 0.53 V).
Fix: the buffers take their pins in the cell's order. The bench then ran in
763 s, and every tap trimmed within 0.12 LSB at code +31 (four_tap_trim
bench at tt). The taps carry their offsets at the V-I input, ahead of the
sign switch, so at code -31 each returns doubled against the trim (2.96 LSB
for the tap given +1.4 LSB); like the one-tap offset at code -31 it is
printed, not held to the residual limit.

29. Icarus stopped on the node model of the logic testbench
===========================================================

Once the four-tap node model was added to the trim-logic testbench, vvp
stopped with a segmentation fault before printing anything (make logic).
Removing parts one at a time traced it to the automatic function that
answers for the node, whose locals were initialised from module signals
and which returned from inside a loop. The function now declares its
locals without initialisers and returns once at its end, and the testbench
runs to its end with no failure.

30. Node outputs unknown after reset in the logic testbench
===========================================================

The first run with the node counted 24 unknown output bits before the first
clock edge (make logic). The node's reset lines started low at their
declaration, so Icarus saw no falling edge and the asynchronous clears of
trim and trim_done did not act until a clock edge. The lines now start high
and fall at 1 ns together with RST_N, as the one-tap reset test already
did. reset_unknowns is 0 again, and the RTL is unchanged.

31. The faulted logic testbench read as an error
================================================

The first run of the planted logic fault (decision sense inverted) gave no
figure, because the testbench stopped on $fatal with exit code 2 after its
failed checks, and signoff reads no figure from a command that fails. The
testbench now prints its figures and finishes normally, and only its
watchdog stops with $fatal. The faulted copy then failed logic_bench with
2572 failures (signoff sim of the logic bench on the patched copy).

32. Model gain error from a fixed array operating point
=======================================================

The first model took the array's output shares and the SA and SB level at
one side current, with the outputs held at 0.1 V. Its full scale came out
0.4 % high at every input (222.79 against 221.89 mV), and its INL at
+150 mV was 0.242 against 0.174 LSB (model bench and inl bench at tt). A
higher summing node lifts SA and SB and takes drain voltage from the V-I
devices, and the unit shares move with the side current. Fix: the array
decks sweep the side current and the node level, and the model solves the
source levels and the summing nodes together, which gives 222.19 mV,
0.177 LSB and an end-point nonlinearity 0.032 pp from the transistors'
(model bench at tt).

33. Core sweep without its probes fell back to transient op
===========================================================

A copy of the linearity sweep without its saturation probes failed both
dynamic and true gmin stepping under KLU and fell back to a transient
operating point, which took 21 s against 7.5 s with the probes (runs of the
linearity deck by hand at tt). Under Sparse 1.3 the same deck converged by
dynamic gmin stepping. The cause is not found. Fix: the model bench runs
the linearity deck itself, probes included.

34. Model noise estimate low by a fifth
=======================================

The first noise estimate of the model was 217 uV against 279.6 uV from the
noise bench at tt. The array units' own noise reaches the node above the
source-node pole and was left out, and C_sum was taken with three further
taps while the noise bench has one tap alone (91 against 250 fF). Fix: two
decks for the array noise and the node capacitance of one tap, which give
282.2 uV (model bench at tt). After earlier analyses the noise spectrum is
not the plot noise1, so those decks select it with setplot previous.

35. The model's bandwidth is high
=================================

The model's two poles, gm_w / C_S and 1 / (R_L C_sum), give 3.60 GHz at tt
against 2.92 GHz from the ac bench. The V-I gates behind the 50 ohm source
form a pole near 8.1 GHz (V-I block by hand), which the model leaves out,
and that accounts for only part of the gap. The rest is not found, so the
model's bandwidth is not used for any figure of the datasheet.

36. Test mode, trim DAC and trim benches over the CPU budget
============================================================

Two clean-clone CI runs of the drawn core took 197.7 and 202.7 CPU minutes
against a budget that is now 150, and trim (80 runs), trimdac (80 runs) and
testmode (4 runs) were about 80 % of it. The testmode transient of 2270 ns
held every code for 3 ns in normal and 12 ns in test mode, so most of its
11 minutes a corner went on DC levels that a transient need not resolve,
and the test pins still lagged a one-code step by up to 0.08 LSB at
ss_cold. Fix: the testmode bench runs the start-up trim and the CMP_OUT
decisions as one 290 ns whole-IP transient, then reads the tester
procedure's DC levels as four Gray-order dc sweeps of the core and node
at the trim code that the transient ended on, with TEST_EN and the
comparator request as in the whole IP. It took 112 s at tt (50 s of them
the sweeps) against about 660 s, with a gain-match ratio of 0.0145
(testmode bench at tt).

A dc sweep of the trim code in Gray order fell back to gmin stepping at 19
of 33 solutions and cost 28 s against 25 s for the ramp transient (trimdac
deck by hand at tt, sample 1). The ramp changed the code at times the
simulator did not know, so every bit flip cost rejected steps. A staircase
with a 50 ps edge between 4 ns holds and trtol 20 took 18.6 s at tt and
17.8 s at ss_hot against 25.5 s and 20.8 s, with every code within 2 uV
of the ramp at tt and the largest step 0.0025 LSB above a dc sweep at
ss_hot (0.2605 against 0.2580), as the ramp was (0.2598). Holds of 2 ns
read 0.013 LSB high there and 3 ns 0.0065 LSB. With the breakpoints,
reltol 1e-3 gave every code within 2 uV of 1e-4 at tt and ss_hot (sample
1, step 0.236886 against 0.236891 LSB at tt) in 76 % of the time, where on
the ramp it had moved the largest step by 0.09 LSB, so the staircase runs
at 1e-3. In the trim bench neither
trtol 20, a 1 ns largest step nor looser vntol or abstol saved time,
because its cost is in the clocked search. Its three states after the trim
hold 6 ns from 125 ns in place of 10 ns from 130 ns, which moved every
figure by under 0.001 LSB (trim bench at tt and ss_hot, two samples each).

37. Load straps of unequal resistance
=====================================

SUMP's Metal1 strap ran round SUMN's, which put about 0.56 ohm (0.5 %) more
on the SUMP side of the 111.8 ohm load, worth 0.07 LSB of INL at code 0 in
every sample, and the capacitance-only extraction could not show it. The
VSS pin sat on the substrate-tie ring, so the return current of up to
2.5 mA crossed the 1 um Metal1 band. Fix: each segment has its own strap,
a 2 um Metal2 leg from its head, a Via2 array of 16 cuts and a 2 um Metal3
run to its pin on the centre line. SUMN's segments sit one pitch nearer
the centre, so their legs rise one pitch higher, and every path is 4.86
squares and 16 cuts, 0.875 ohm a side with the tech LEF's 0.103 ohm per
square of Metal2 and Metal3 and 20 ohm a Via2 cut. The two layers carry
the same sheet resistance in the kit, which is why legs and runs of
different length on them match. The segment ends land on a Metal2 plate
that holds the VSS pin, and the ring joins it at one Via1 array under the
pin and carries no current. SUMN's longer legs and their crossing under
SUMP's run add 3.7 fF to SUMN and 1.1 fF to SUMP (pex of sum_load, 33.6
against 29.4 fF), and the bandwidth at ss_hot fell from 2.65 to 2.633 GHz
(ac bench at ss_hot with the new load alone).

38. Single-cut joins in the V-I pair
====================================

Every join of the V-I pair was a 0.4 um Metal4 line with one via3 and one
via2 cut a row, and the second join of CS1 and CS2 overwrote the first in
the script, so each was pinned at one join. The active pair's 2.26 mA at
ff_hot thus entered through single cuts at about twice the 0.4 mA limit
and ran at 5.6 mA/um on the Metal4 join. Fix: each source join is 1 um of
Metal4 with 5-cut via3 and via2 arrays, and both joins of a net are tied
on Metal5 through 6 via4 cuts each, with the pin at the centre of the tie.
The CS2 tie is wider than the CS1 tie in the ratio of their lengths, so
both have the same resistance. SA and SB keep one join each, 1.5 um of
Metal4 for a whole device's 2.13 mA, and the straps beside it are widened
to 0.6 um over the gates only. A dummy pair now stands beyond the replica
too, which moved the replica's route to the switch copy onto Metal3. SA
and SB gained 2.5 fF each, and the bandwidth at ss_hot fell from 2.647 to
2.636 GHz (ac bench at ss_hot with the new pair alone).

39. pair_match follows the order of the extracted devices
=========================================================

After the V-I pair was redrawn, pair_match read 0.591 % against 0.706 %,
with nothing drawn that could explain it. The new shapes reorder the
extracted devices, and each device takes a different draw of the fixed
seed. With seed 2 the old layout gives 0.516 % and the new one 0.504 %
(vi_pair bench, 40 samples at tt each), so the change is a new draw, and
figures from one seed on two layouts are not compared. On the schematic
device list, where the kit draws its length error once per two-finger unit
and not once per finger, the row gives 0.589 % (default seed) and 0.565 %
(seed 2), against 0.591 % and 0.504 % on the extracted pair (signoff sim
of vi_pair with and without --schematic).

40. Weighting array spines and the dump return
==============================================

The array's SA, SB, OA and OB spines were 0.2 um of Metal4 for a whole
side's current, and each dump strap left through one via2 and one via1
onto the substrate-tie ring, which carried the whole dump current to the
one VSS pin. The peak is 2.36 mA a side, not the 2.25 mA measured first at
trim code 16, because the trim codes 0 and 31 put the trim DAC's whole
current on one side (currents bench at ff_hot). Fix: spines and straps
sized from that peak, and a metal-only VSSD bus with its own pin. The first
redraw put 1.8 um spines 0.4 um apart and Metal4 source straps over every
cell, which raised SA to 37 fF and OA to 28 fF, 4.3 fF of it between the
SA and OA spines, so the spines were spaced apart, the source strap runs
only over the half row that needs it, and only the spine ends of the
straps are wide. Via stacks that reached toward the centre shorted SA and
SB to VSSD (lvs), and in rows 3 and 4 one stack landed on the spare cell
and was dropped without an error, which left 0.38 mA on a 0.22 um Metal2
strap. A count of the cuts in the GDS showed it (14 stacks of 16). The
array alone took the bandwidth at ss_hot from 2.647 to 2.578 GHz, and the
core with all three redrawn blocks gave 2.555 GHz (ac bench at ss_hot).
Each spine segment had been drawn from the landing before it to the one
after it, one current step wider than needed below every landing. Segments
that start at the near edge of their landing, straps, spines and the VSSD
bus sized at 1.5 mA/um (75 % of the limit) on a 0.01 um grid, and VSSD
channel straps of 0.41 um for their 0.61 mA took OA from 21.6 to 20.6 fF
and SA from 27.7 to 27.0 fF, and the core's bandwidth at ss_hot to 2.569
GHz. With a 0.21 um tail on the Metal5 source strap the far stack's Via4
cuts failed the Metal5 end enclosure (M5.c1), so that tail stays 0.3 um.
Other layers or positions for the spines did not lower OA, and with every
strap at its minimum width OA would still be 19.3 fF, so a further saving
needs another arrangement of the VSSD bus and the source straps.
On the schematic device list array_inl gives a sigma of 0.058 LSB and a
worst of 0.433 LSB, against 0.066 and 0.4285 on the extracted array
(unit_weights, 40 samples at tt, with and without --schematic).

41. Reset slips that the logic bench passed
===========================================

Three slips of the reset style in the trim controller passed the logic
bench: a release synchroniser of two plain flops, a synchroniser reset on
the clock, and a settle count reset on the clock. Every reset in the bench
was held low over two rising clock edges, so a clock-sampled reset always
acted. With an RST_N pulse that spans no rising edge the slips keep a
released synchroniser or a finished settle count, and the new trim ends on
edge 8 or 5 in place of 10, deciding on an unsettled core. The design was
correct, because every flop is cleared by RST_N directly. Fix: the bench
restarts the trim with 1, 3 and 8 ns pulses that span no edge, after every
edge of the sequence and after TRIM_DONE, and checks the outputs during
and right after each pulse and every edge of the new trim. The slips are
kept as test patches that must fail the bench (665, 665 and 823 failures).

42. Trim DAC bench slower on the redrawn V-I pair
=================================================

With the redrawn V-I pair the trimdac transient took about 6000 Newton
iterations against 3800 on the same time points (25.4 s against 18 s at
tt, sample 1), while trim and inl kept their times. Swapping the old pair's
extracted netlist back in restored 3800 in three samples at tt and
ss_cold, and neither the pair's old capacitances nor the removal of its
new dummies did. Both layouts hold the same devices, and the extraction
orders them differently, so each device takes another draw of the fixed
seed. A node held only by leakage, such as the idle pair's source (CS2 at
code +31), is one place where a draw could slow Newton, but that was not
checked, so the cause is not found and no fix is made. (Runs of the trimdac deck by hand with
rusage.)

43. CI cost follows the machine's speed
=======================================

Two clean-clone CI runs an hour apart on the same machine, with only a
unit test changed between them, took 117.6 and 161.8 CPU minutes. Every
bench grew by about the same factor (trim 42.7 to 62.4 minutes, trimdac
36.3 to 47.2, inl 15.5 to 23.2), and a trim run that took 20 s alone took
38 to 61 s in the second run with eight running. The same trim run took
18 to 25 s alone or eight at once before the first run, 25 to 36 s eight
at once after the second, and 17.5 to 19 s six at once later still (runs
of one extracted trim deck by hand). The cost of a run thus varies by
about a third from one time to another on the same machine, for reasons
outside the project.
A shunt of 1 Gohm on every node in place of 1 Tohm cut inl by 13 % and
trimdac by a third, but moved the LSB by 0.06 % and points by up to 80 uV,
so it was not taken.

44. The model's bandwidth, answered
===================================

Design note 35 left part of the gap between the model's 3.60 GHz and the
ac bench's 2.92 GHz unexplained, and the review put it on single-ended
probes that let the shared gate node G4ON follow. On the present drawn
core the budget deck gives C_S = 338.45 fF and C_sum = 264.69 fF at tt
with either probe, to five digits, so that mechanism does not show in the
runs. The model's two poles give 3.09 GHz against 2.84 GHz from the ac
bench. The input pole of the V-I pair behind its 50 ohm source, 9.33 GHz
from an ac run of the V-I block with SA and SB held, brings the model to
2.85 GHz, 0.4 % from the core. Fix: the model takes the input pole as its
third pole, the probes are differential as the signal is, and a row of
the project holds the model within 10 % of the ac deck at tt. The 3.60
GHz of note 35 was not rerun on the earlier layout. (Model bench at tt,
and make model_inl at all four corners: 0.09 to 1.1 %.)

45. Four taps leave the model's tables
======================================

The first node model of four taps stopped with a model error at codes
31 15 0 0, because the high summing node reaches 0.36 to 0.49 V and the
array and source-node tables ended at 0.3 V. Fix: those block decks sweep
the node from 0 to 0.6 V in 0.15 V steps (1.7 CPU s more). A 0.1 V step to
0.9 V agreed slightly better at codes 14 14 14 12 (0.08 against 0.31 pp)
at twice the cost of the array deck, and would still not reach the sets
with a sum of abs(w) of 93 and 124, where the source nodes pass the 0.9 V
of the V-I table. Those sets lie far past the bound of 54, with the MSB
output unit out of saturation, and the comparison leaves them out.
(make model_four_taps at tt.)

46. The eye's line lost its tail
================================

The skin-effect pulse falls only as t^-1.5, so folding four periods of
it into the periodic pulse left 2.8 % of a bit's area out, and the eye
opening read 87.5 %. Fix: the rest of the tail is added as a constant,
which is close to exact because the tail is flat there, and the opening
moved to 89.4 % (two poles). A linear check in the frequency domain with
the same codes gave 86.4 %. (Eye bench at tt by hand, before the input
pole was added.)

47. Full scale binds the operating window
=========================================

With the input common mode 20 mV above VCM and IBIAS 10 % low at once,
full_scale fell to 175.0 mV at ff_hot, with ss_hot 0.16 mV inside the
limit at the same point. Both lower the current of the tail-less V-I
devices. Each alone keeps at least 5.9 mV of margin (185.9 mV at +20 mV
and 192.1 mV at 126 uA, both ff_hot). The edges are +13.75 mV at 126 uA
and 132.6 uA at +20 mV, so the datasheet limits IBIAS to 133 uA and above
when the common mode is more than 13 mV above VCM. Widening the window
needs about 2.9 % more full scale at ff_hot. A load 2.9 % larger would
take the whole 0.07 GHz bandwidth margin at ss_hot, so it would come from
2.9 % more V-I current with the same replica, at about 4 mV more triode
at ss_cold, 0.06 pp more end-point nonlinearity there, 45 uA of supply
and a redraw of the V-I pair. No change was made. (make
operating_conditions and make operating_edges.)

48. The settling bench kicked VCM
=================================

The first settling run gave 2.10 ns at tt against 1.08 ns. Its input
sources floated on VCM as in the static harness, and returned the V-I
gates' kick at a sign change into VCM, which rose 16 mV and recovered over
about 10 ns. Fix: the drive harness of the dynamic benches senses VCM
through a buffer, as a preceding stage does. The whole-IP harness keeps
the floating sources, so the function bench's products after a sign change
include this recovery, and its row still holds at 0.41 LSB. (Settling
bench at tt by hand.)

49. Settling takes twenty output time constants
===============================================

A weight change across the sign settles in 1 to 1.7 ns, about twenty
times the output time constant, because the pair that the sign switch
turns off keeps conducting while its common source node discharges
through it. At tt that node (CS2) fell from 1.18 V to 0.89 V in the first
nanosecond and was still at 0.79 V 10 ns later. Pulling the idle node to
a level that cuts the pair off without reverse conduction from SA and SB
would shorten it. No row covers settling, so this was not pursued.
(make dynamics.)

50. Supply sensitivity is worst at ss_cold
==========================================

At code +31 a 50 mV supply change moves the output by 11.6 mV at ss_cold
(1.6 LSB) against 3.9 mV at tt and 1.9 mV at ff_hot. The V-I device at the
peak current is in triode at ss_cold, and its drain voltage, set by the
array units whose gates sit at VSS, does not follow VDD, so its current
does. No row covers supply sensitivity, and the datasheet gives the
figures. (make dynamics.)

51. The flow's derate was lost without a sign
=============================================

An edit of the flow's timing script while adding the corner RC dropped
the two set_timing_derate lines, and the flow printed better slack
(0.3695 and 0.0936 ns in place of 0.3483 and 0.0849 ns) with no error.
Path reports showed every cell delay exactly 5 % shorter, and the lines
were restored. Nothing in the flow checks that the derate is set, so a
lost derate shows only as better slack. (make flow by hand.)

52. The whole-IP transients on the trapezoidal rule
===================================================

The first clean-clone run with the model's rows, the eye bench and the
trim DAC fault took 148.7 CPU minutes against the budget of 150. The
whole-IP transients (trim, function and testmode) ran on gear. On the
trapezoidal rule the trim bench gave the same residuals and trim codes in
eight samples over the four corners, with the offset before trim within
0.0013 LSB, at about a fifth less CPU. The function bench moved its worst
product error by at most 0.003 LSB at a quarter less, and the testmode
bench gave the same gain ratios and decisions at a tenth less. Fix: those
three decks run on the trapezoidal rule. The trimdac staircase was tried
too and read the largest step 0.017 LSB higher at ss_hot and ss_cold,
where gear agrees with a dc sweep within 0.003 LSB, so it keeps gear.
(Each bench at four corners, samples 0 or 2, against the clean-clone run.)

53. Weight changes lost in the logic's simulation view
======================================================

With each weight pin driven by its own kit buffer and the changes on CLK
edges after the trim, 13 of 20 changes reached the core wrong for the
whole 5 ns hold (weight_follow bench at tt on the previous view, pins +5
read as +4, -28 as +20, +26 as 0 and so on). The RTL was right. trim_ctrl
passed the pins to the core combinationally, so every pin change made the
d_cosim instance change an output. The buffers' rising outputs cross VDD/2
a few picoseconds before their falling ones, and where both groups fell in
one accepted time step the code model wrote its outputs once for each
group. By its source, the second write clears the change flags that the
first one set, so the first group's changes never reached the netlist
while the model held them as sent. The function bench passed because its
pins come from ideal sources through 200 ohm, so every bit crosses at the
same instant and is replayed as one group.

Fix: the search is its own module, trim_search, and is the only part
co-simulated. The weight override of trim_ctrl is drawn in trim_logic in
the kit cells that the flow's synthesis maps it to (sg13g2_nand2b_1 and
sg13g2_and2_1 a magnitude bit, sg13g2_and3_1 for the sign), ahead of the
same output buffers. The image now sees only CLK, RST_N, DEC and TEST_EN.
weight_follow, a row at tt, holds the code at the core to the pins after
every change: 0 of 20 wrong at each of the four corners, and the function
bench gave the same worst product error as before (0.41 LSB at ff_hot).
(weight_follow and function by hand at the four corners, samples 0.)

54. Full scale at slow transistors against the low load
=======================================================

At ss, 1.08 V and 85 C with the passives at their best-case corner, the
full scale was 167.1 mV against the limit of 180 mV (fullscale at the
crossing ss_hot_bcs, make crossings on the previous version). The same
deck gave 184.5 mV with typical passives and 201.8 mV at ss_hot, whose
passives are at their worst case. Full scale is the output swing times the
rppd load, and the best-case load is about 17 % below the worst-case one.
The V-I device at the peak current was 43 mV into triode there, because
SA sits 0.79 V up, the Vsg of the array units with their wells at VDD.
Raising VDD to 1.20 V at the same corner gave 180.1 mV with the device 53
mV in saturation, so headroom alone was worth about 8 %.

Attempts, each on the schematics at ss_hot_bcs, ss_hot and ss_cold
(fullscale, ac and linearity by hand, samples 0):

==============================================  ==============  ==============
Change                                          Full scale, mV  -3 dB, ss_hot
==============================================  ==============  ==============
none                                            167.1           2.83 GHz
V-I current +10 % (narrower replica)            173.1           +2.1 %
V-I current +20 %                               178.2           +3.9 %
V-I current +35 %                               184.5           +6.0 %
V-I devices 10 % wider, same current            173.8           -4.8 %
12 units a V-I device                           179.3           -2.4 %
source switches 480 um                          169.0           -0.6 %
array units 0.13 um long                        170.0           +5.6 %
array units 3.2 um wide                         171.2           -2.5 %
==============================================  ==============  ==============

More current raises the source-node pole with the array's gm, so it buys
full scale and bandwidth at once, while more V-I width loads the 50 ohm
source. Shorter array units free headroom but add unit mismatch to a row
(array_inl) with little margin, and were not taken. Fix: the replica units
are 9.26 um wide in place of 11.76 um, so the V-I devices carry 1:6.98 of
IBIAS (27 % more current), the source switches are 480 um with their
drivers doubled, the switch copy follows the new ratio, and the straps of
the V-I pair and the array were widened for the higher peaks. Full scale at
the crossing is now 185.7 mV and the bandwidth at ss_hot 2.68 GHz (fullscale
and ac, extracted core). The same change raises the full scale at ff_hot
by 14 % to 232 mV, so the summing node rises further with every tap and the
bound on the sum of abs(w) of taps sharing a load falls from 54 to 47
(four_tap bench). Power at tt rises from 2.38 to 2.89 mW, and the model's
trimmed weight INL over 1,000 draws now has 2 draws above 0.5 LSB at ff_hot
(worst 0.509 LSB, nominal 0.197 against 0.177 LSB before), where it had
none (make model_draws).

The crossing stays in the crossing runs, and the row full_scale_bcs holds
it in CI: the fullscale deck with the rppd sheet set to the kit's
best-case value, at ss_hot. The planted short load segments (3.9 um in
place of 4.9 um) now leave full_scale at 180.9 mV at ss_hot, inside the
limit, and fail full_scale_bcs at 150.2 mV.

55. A source strap of the array counted one unit short
======================================================

While the array's straps were resized for the higher current, the Metal2
source strap at the far via stack of each row turned out to carry five
units, not four, because the stack's own unit also feeds its cuts from the
far side. At the previous currents that was 0.38 mA on 0.22 um, 86 % of
the kit's average limit against the 75 % that the project allows, while
the datasheet gave 70 %. The strap is now sized per stretch from the units
that pass through it (0.45 mA on 0.30 um at the new peaks).

56. The four-tap trim bench did not finish
==========================================

On the core of entry 54 the four_tap_trim bench (four taps, four trim
controllers in one Icarus image, 665 ns at tt) ran for 47 CPU minutes
alone on this machine without finishing, and was stopped. A first attempt
under full load was stopped after 45 CPU minutes. The previous version
took about 13 minutes on the machine of its run, and one function run of
that version took 1.56 times as long here as there, so about 20 minutes
were expected. The whole-IP function run of the new core takes 1.27 times
that of the previous one (152 s against 120 s at tt), which does not
account for the rest. The cause was not found, and the four-tap trim
figures in the README and datasheet are those of the previous version.
(make four_tap_trim, twice.)
