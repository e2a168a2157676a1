======================================================================
gustapweight design notes
======================================================================

Each entry records a design failure met while building the first cut, with
its cause and the fix. Figures name the run that produced them. Runs marked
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
constant on the test pins to about 3 ns.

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
is a stack of nine minimum-length segments. With the steering gates at VSS
the switches sat in triode and added about 6 fF per unit to SA and SB, so
the on level is an internal node at 0.2 VDD from an rppd divider. At ss the
units then sit below their knee, which costs about 8 % of their current
there (block bench runs in a scratch folder).
