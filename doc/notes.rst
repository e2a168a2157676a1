======================================================================
gustapweight design notes
======================================================================

Each entry records a design failure met while building the first cut, with
its cause and the fix. Figures name the run that produced them. Runs marked
"prototype" used a hand-typed SPICE copy of the core in a scratch folder at
the typical corner, before the xschem cells existed, and are not kept.

1. PMOS transconductance below the estimate
===========================================

The plan sized MA and MB for a PMOS K' near 150 uA/V2. A square-law fit of
sg13_lv_pmos (W = 10 um, L = 0.2 um, source at the well, 100 and 400 uA)
gives 69 uA/V2 at tt, 76 at ss_cold, 56 at ss_hot and 64 at ff_hot, with
|Vth| of 0.37, 0.45, 0.38 and 0.28 V. The NMOS gives 199, 232, 156 and
163 uA/V2 and 0.29, 0.38, 0.29 and 0.18 V. At L = 0.13 um the fit gives
|Vth| near 0.39 V and K' near 73 uA/V2. MA and MB were therefore made
64 um wide for 700 uA at about 0.2 V of overdrive, and the replica
12.8 um.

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
