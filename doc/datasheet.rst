======================================================================
gustapweight datasheet
======================================================================

1. Description
==============

gustapweight is one tap of a linear feed-forward equalizer for a
chip-to-chip link receiver, on IHP SG13G2 with sg13_lv devices. It forms the
product of a differential input sample and a 5-bit-plus-sign weight as a
differential current into a shared rppd summing load. The core is a
code-select binary weighting circuit after the thesis "Design of a High
Speed Mixed Signal CMOS Multiplying Circuit" (chapters 2 and 3). An offset
trim runs once after reset, and a test mode brings the summing node and the
comparator decision to tester pins.

Every figure in this document is a simulation in ngspice with the kit's
models. The summing load, the V-I pairs and the weighting array are drawn
in Magic, and every figure uses their extracted netlists (capacitance
only). The sign switch, trim DAC, comparator and test mux are schematics,
the trim DAC with estimated wire loads. The Python model of section 6 is
held to the transistors by its end-point nonlinearity, its -3 dB point and
its INL at every code. Of the characteristics in section 4 only those with
model as their source come from it, and so do the equalizer eye of section
3.5 and the records of section 6.

The IP is built in three SPICE levels. gustapweight_core holds the sign
switch, the V-I pairs, the weighting array and the trim DAC of one tap.
gustapweight_tap adds the tap's trim logic. gustapweight_node holds what
the taps on one summing node share: the load, the comparator, the test mux
and the OR of the comparator requests. The top level gustapweight is one
tap on one node.

2. Ports
========

The top level gustapweight has the ports listed below. Logic levels are VSS
and VDD.

=============  =========  ==================================================
Port           Direction  Description
=============  =========  ==================================================
VDD, VSS       supply     1.08 to 1.32 V
VINP, VINN     input      differential sample, common mode at VCM,
                          +-300 mV differential full scale
VCM            bias       replica diode node. The application sinks
                          IBIAS = 140 uA here, and the preceding stage
                          takes its common mode from it.
W[5:0]         input      weight, W[5] sign (1 is negative), W[4:0]
                          magnitude
SUMP, SUMN     output     summing nodes with the load, shared with further
                          taps
CLK            input      comparator and trim clock, 100 MHz
RST_N          input      low holds the trim in reset and the weight at 0.
                          The trim starts when it rises.
TEST_EN        input      test mode
CMP_REQ_IN     input      comparator requests of further taps, ORed at the
                          node. Tie low for one tap.
TP, TN         output     SUMP and SUMN in test mode, pulled to VSS
                          otherwise
CMP_OUT        output     comparator decision in test mode, low otherwise
DEC            output     the node's held comparator decision, for the
                          trim logic of further taps
TRIM_DONE      output     high once the trim has finished
=============  =========  ==================================================

Further taps join SUMP and SUMN as gustapweight_tap, which has the ports
of gustapweight less TP, TN and CMP_OUT, with DEC as an input and a
CMP_REQ output that goes to the node's CMP_REQ_IN (through an OR gate of
the application where more than one further tap requests).

3. Operation
============

3.1 Product
-----------

A positive input with a positive weight lifts SUMP above SUMN. One LSB is
the differential output at +300 mV input and code +31, divided by 31. W[5]
low powers the V-I pair whose MA device sees VINP, and W[5] high powers the
crossed pair. The weight may change at any time after TRIM_DONE. The
function bench holds each weight and input for 5 ns and finds the product
settled within its limit at every corner.

3.2 Start-up trim
-----------------

The trim runs once after RST_N rises and takes ten clock cycles. The
preceding stage must hold VINP and VINN at VCM with zero differential during
that time. The sequence is as follows.

1. While RST_N is low the trim code is 10000, the weight to the core is 0,
   the comparator is isolated and TRIM_DONE is low.
2. When RST_N rises the weight is forced to +31 and the comparator is
   connected. RST_N is synchronised by two flip-flops, and four cycles let
   the core settle.
3. Five successive-approximation cycles follow, MSB first. The comparator
   evaluates on the falling edge and the decision is registered on the next
   rising edge. A trial bit is kept when SUMP is above SUMN.
4. TRIM_DONE rises on the tenth rising edge after RST_N, the weight pins
   take over, and the comparator is isolated unless TEST_EN is high. A
   half-unit source of the trim DAC moves from SB to SA with TRIM_DONE,
   which lowers the output by half a trim step and centres the residual on
   the comparator's trip point.

The trim DAC moves one unit current from SB to SA for each code step. Its
range, the output at trim code 0 less that at code 31 with zero input and
weight +31, is given below in LSB and referred to the input, where one LSB
is 300 mV / 31 = 9.68 mV of input at code +31 (trimdac bench, nominal,
run of this version before the clean-clone run). From its mid code the
trim corrects about half the range either way.

=========================  =====  =======  ======  ======
Trim range                 tt     ss_cold  ss_hot  ff_hot
=========================  =====  =======  ======  ======
Output, LSB                7.33   6.14     7.64    7.62
Referred to the input, mV  71.0   59.4     73.9    73.7
Largest step, LSB          0.238  0.203    0.251   0.247
=========================  =====  =======  ======  ======

If RST_N rises within a setup time of a clock edge, TRIM_DONE may come one
cycle later. If CLK stops, the trim never finishes and the weight stays at
+31. Pulling RST_N low restarts the trim. TEST_EN does not stop a running
trim.

A low pulse of RST_N of at least 1 ns restarts the trim at any point of the
sequence or after TRIM_DONE, whether or not it spans a rising edge of CLK,
because every flip-flop of the trim logic is cleared by RST_N directly. The
reset flip-flops (sg13g2_dfrbpq_1) need 0.17 ns low at RESET_B with a sharp
edge and 0.70 ns at a 0.40 ns transition, the slowest estimated for the
buffered RST_N net at the slow corner (min_pulse_width of RESET_B in the
kit's standard-cell Liberty at 1.08 V and 125 C). The input path lengthens
a low pulse by up to 0.06 ns (OpenSTA on a synthesised netlist), so 1 ns
keeps a margin. The logic testbench restarts the trim with pulses of 1, 3
and 8 ns that span no clock edge.

3.3 Taps sharing a load
-----------------------

Taps that share a load must trim one at a time. A tap that has not trimmed
yet is held in reset, where its weight is 0 and it requests no comparator.
A tap that has trimmed stays out of reset with W = 0 and TEST_EN low while
the next one trims, so that its trim code is kept and its array dumps all of
its current. Taps 2 and up send CMP_REQ through one OR gate to CMP_REQ_IN
and read DEC.

Four taps trimmed in turn on one node at tt with input offsets of +1.4,
-0.8, 0 and +0.6 LSB ended with trim codes 22, 12, 16 and 18 and offsets
at code +31 within 0.12 LSB (four_tap_trim bench, `make four_tap_trim`, on
the previous version of the core). The run on this version was stopped
unfinished and is not recorded.

The sum of abs(w) over the taps sharing one load must not exceed 47. With
one tap at code 31 and +300 mV the high summing node sits near 0.27 V, and
every further 31 of the sum lifts it by about as much again, which the MSB
output unit at the peak current loses from its Vsd. Its saturation margin
with one tap at code 31 is 153 mV at ff_hot, the lowest of the corners, so
the margin falls to zero near a sum of 50. At 47 the margin is 32 mV at
ff_hot, 85 mV at tt and 157 mV at ss_cold. The table below gives the
compression of the summed output against the sum of the taps alone, four
taps of equal polarity at +300 mV (four_tap bench, `make four_taps`).

=================  ==========  =========  =========  =========
Codes of the taps  Sum abs(w)  tt         ss_cold    ff_hot
=================  ==========  =========  =========  =========
31 15 0 0          46          2.7 %      3.1 %      2.6 %
31 16 0 0          47          2.8 %      3.2 %      2.7 %
16 16 15 0         47          6.7 %      6.7 %      6.8 %
31 23 0 0          54          2.7 %      3.5 %      2.5 %
14 14 14 12        54          9.8 %      9.6 %      10.1 %
31 31 0 0          62          1.6 %      3.3 %      0.8 %
16 16 16 14        62          11.4 %     11.0 %     11.8 %
31 31 31 31        124         22.5 %     28.2 %     12.9 %
=================  ==========  =========  =========  =========

Most of the compression comes from the output resistance of the 0.15 um
array units, not from saturation. At a code below 31 the source node splits
its current between output units, whose drains sit at the summing node, and
dump units at VSS, so a higher node takes a smaller share to the output.
Taps at mid codes therefore compress by about 7 % at a sum of 47, and sets
led by a tap at code 31, which dumps nothing, by about 3 %.

3.4 Test mode
-------------

With TEST_EN high, SUMP and SUMN reach TP and TN through transmission gates
and CMP_OUT carries the comparator decision, buffered for 10 pF. The
comparator is connected to the summing node in test mode, which adds about
0.42 pF to each side of it, so the bandwidth is not specified in test mode.

3.5 Equalizer eye
-----------------

The eye bench forms a four-tap T-spaced equalizer from the Python model at
tt and runs PRBS7 NRZ at 8 Gb/s through a modelled line (`python3 -m model
eye`, stretch row ffe_eye). The line is a skin-effect line, H(s) =
exp(-a sqrt(s)), with 12 dB of loss at the 4 GHz Nyquist frequency, which
lies above the model's -3 dB point of 2.95 GHz. It is driven at +-300 mV,
so every tap input stays within the full-scale input. Tap k takes the line
output delayed by k unit intervals through a delay line outside the IP,
which the bench takes as ideal, and the four taps share one load as in
section 3.3. The codes come from zero-forcing on the sampled pulse
response of the line and the tap's poles, with one pre-cursor, the main
cursor and two post-cursors, scaled so that the main tap sits at +31 or
the sum of abs(w) at its bound of 47, whichever is reached first, and
rounded. The tap's three poles act on the summed output of the node's
static model. The opening is
the vertical opening at the best sampling phase over twice the main
cursor. It is a figure of the model, not of the transistors, and holds for
PRBS7, whose runs of seven bits do not reach the worst pattern of the
line's long tail. The results are given below (eye bench at tt, run of
this version before the clean-clone run).

=======================================  ================
Quantity                                 Value
=======================================  ================
Data rate                                8 Gb/s
Line loss at Nyquist                     12.0 dB
Codes (pre-cursor, main, post, post)     -4, +28, -14, +1
Eye opening, equalized                   87.0 %
Eye opening, main tap alone at +31       -12.8 % (closed)
=======================================  ================

.. image:: eye.png

4. Characteristics
==================

The table below gives the worst figure of each characteristic over the
four corners (tt 1.20 V 27 C, ss_cold 1.08 V -20 C, ss_hot 1.08 V 85 C,
ff_hot 1.32 V 85 C) and, where marked, over 20 fixed-seed mismatch samples
at each corner. Every figure comes from the clean-clone run of this
version named in the README, with the summing load, the V-I pairs and the
weighting array extracted and the other blocks on schematics. RTL in the
source column means that the trim search acts through Icarus in the run,
with the weight override in kit cells.
Limits marked (*) are the project's own and not the specification's. The
slack is timed at the kit's maximum RC for the slow corner and its minimum
RC for the fast one.

==========================================  ===========  ==========  ================  =====================
Characteristic                              Limit        Worst       Where             Source
==========================================  ===========  ==========  ================  =====================
Full scale, +300 mV at code +31             >= 180 mV    223.9 mV    ss_hot            extracted core
Full scale, rppd at its best-case sheet     >= 180 (*)   185.7 mV    ss_hot            extracted core
Weight INL at +150 mV                       <= 0.5 LSB   0.20 LSB    ff_hot            extracted core
Weight INL at +150 mV, mismatch             <= 0.5 LSB   0.39 LSB    ff_hot sample 9   extracted core
End-point nonlinearity, +-300 mV            <= 6 %       2.28 %      ss_cold           extracted core
-3 dB bandwidth, four taps on the load      >= 2.5 GHz   2.68 GHz    ss_hot            extracted cores
Product error after trim, whole IP          <= 2 LSB     0.45 LSB    ff_hot            extracted core, RTL
Weight changes reaching the core wrong      0 (*)        0 of 20     tt                extracted core, RTL
Residual offset after trim, mismatch        <= 1.5 LSB   0.34 LSB    ff_hot sample 10  extracted core, RTL
Offset before trim, mismatch (printed)      --           0.19 LSB    ss_hot sample 12  extracted core, RTL
Offset at code -31 after trim (printed)     --           0.48 LSB    ff_hot sample 10  extracted core, RTL
Trim step, mismatch                         <= 0.4 LSB   0.28 LSB    ss_hot sample 18  extracted core
Test-mode gain match (ratio to its bound)   <= 1         0.026       ss_cold           extracted core, RTL
Power at 1.2 V, zero input                  <= 5 mW      2.89 mW     tt                extracted core, RTL
Output noise, 1 MHz to 10 GHz (estimate)    --           322 uV rms  ss_hot            extracted core
Trim DAC alone, largest step / mean - 1     <= 0.5 (*)   0.0006      ss_hot            schematic
Model against transistors, end-point NL     <= 1 pp      0.018 pp    tt                model, extracted core
Model against transistors, -3 dB point      <= 10 % (*)  0.23 %      tt                model, extracted cores
Model against transistors, INL per code     <= 0.1 (*)   0.0034 LSB  tt                model, extracted core
Model trim step                             <= 0.4 (*)   0.237 LSB   tt                model
Equalizer eye opening, PRBS7 (printed)      --           87.0 %      tt                model
Trim logic, routed violations               0            0           --                OpenROAD flow
Trim logic, worst slack, 5 % derate         >= 0 ns      0.083 ns    fast Liberty      OpenROAD flow
==========================================  ===========  ==========  ================  =====================

The product error after trim is taken against the product at code +31
and the same input, scaled by w / 31, over the function bench's 32
products (codes +31, +21, +10, +1, 0, -5, -16 and -31 at +-150 and +-300
mV). It therefore leaves out the input nonlinearity of the V-I pair, which
the end-point nonlinearity row gives. Power is taken at code +31 with zero
input and CLK running. It rises with the input amplitude and is highest at
full-scale input, because the V-I devices have no tail.

The test-mode gain match is read as operating points of the core and its
node at the trim code that a whole-IP transient, with the trim logic
acting, ended on, with the test pins at 1 Mohm. The weight changes are
made on CLK edges after the trim, each pin driven by its own kit buffer,
and the code at the core is read 4.9 ns after each. The noise figure is an
estimate from .noise of the core at code +31 and zero input. ngspice has no periodic noise analysis, so the noise of the
clocked comparator and logic is not included. The full scale and LSB at
each corner are listed below.

===============  =====  =======  ======  ======
Quantity         tt     ss_cold  ss_hot  ff_hot
===============  =====  =======  ======  ======
Full scale, mV   252.4  253.1    223.9   232.2
LSB, mV          8.14   8.17     7.22    7.49
Bandwidth, GHz   2.96   2.85     2.68    3.08
===============  =====  =======  ======  ======


4.1 Operating conditions
------------------------

The core meets its full scale, weight INL and end-point nonlinearity at
every corner within the conditions below. The input common mode is the
mean level of VINP and VINN, given from VCM, and the preceding stage must
hold it there without drawing current from VCM. The V-I devices are
common-source without a tail, so the core's current follows the input
common mode.

=================================================  =======  =======
Condition                                          Min      Max
=================================================  =======  =======
Input common mode, from VCM                        -20 mV   +20 mV
IBIAS sunk from VCM                                126 uA   154 uA
=================================================  =======  =======

A common mode above VCM and a low IBIAS both lower the current of the V-I
devices, so the full scale is least with both at once: 201.8 mV at ff_hot
at +20 mV and 126 uA, 21.8 mV above its limit. The table below gives the
worst figure of each row over the four corners at each setting (`make
operating_conditions`, run of this version before the clean-clone run).
`make operating_edges` finds no edge inside these conditions, because
full_scale holds at both ends of each of its two searches.

===================  ====================  =================  ===================
Common mode, IBIAS   Full scale            Weight INL         End-point NL
===================  ====================  =================  ===================
-20 mV, 126 uA       226.9 mV ss_hot       0.198 LSB ff_hot   2.42 % ss_cold
-20 mV, 140 uA       233.2 mV ss_hot       0.211 LSB ff_hot   2.66 % ss_cold
-20 mV, 154 uA       238.0 mV ss_hot       0.223 LSB ff_hot   2.86 % ss_cold
0 mV, 126 uA         216.2 mV ss_hot       0.183 LSB tt       2.02 % ss_cold
0 mV, 154 uA         230.3 mV ss_hot       0.207 LSB ff_hot   2.52 % ss_cold
+20 mV, 126 uA       201.8 mV ff_hot       0.171 LSB ss_cold  1.60 % ss_cold
+20 mV, 140 uA       212.7 mV ss_hot       0.180 LSB tt       1.87 % ss_cold
+20 mV, 154 uA       220.4 mV ss_hot       0.191 LSB tt       2.12 % ss_cold
===================  ====================  =================  ===================

4.2 Dynamic figures
-------------------

The figures below come from the settling and supply benches at each
corner (`make dynamics`, run of this version before the clean-clone run),
with three further taps on the summing node and the weight pins driven by
the kit's sg13g2_buf_2 from 50 ps edges. Settling is timed from W[5]
crossing VDD/2 at the core to the output staying within 0.5 LSB of its
final value, at +300 mV input. The supply step is 50 mV about the corner's
supply with a 100 ps edge.

=====================================================  =======  =======  =======  =======
Quantity                                               tt       ss_cold  ss_hot   ff_hot
=====================================================  =======  =======  =======  =======
Settling, weight -31 to +31, ns                        1.18     1.43     1.68     1.10
Settling, weight +31 to -31, ns                        1.31     1.60     1.87     1.21
Supply step at code +31, peak output change, mV        7.18     18.26    14.31    5.29
Supply step at code +31, settled output change, mV     5.30     15.38    12.23    2.25
DC at code +31, output change per 50 mV of VDD, mV     5.29     15.33    12.18    2.24
Supply step at code 0, peak output change, mV          -0.154   -0.135   -0.130   -0.156
DC at code 0, output change per 50 mV of VDD, mV       < 1e-6   < 1e-6   < 1e-6   < 1e-6
=====================================================  =======  =======  =======  =======

The settling is set by the common source node of the V-I pair that the
sign switch turns off, which discharges through that pair, not by the
output pole. At code +31 the supply changes the gain by 2.1 % of full
scale per 50 mV at tt and by 6.1 % at ss_cold, where the V-I device at
the peak current runs in triode. After a step the replica's VDD - VCM
recovers with a time constant of about 4 ns, which sets the tail of the
step response. At code 0 the output does not move at DC.


5. Tester procedure
===================

Load each test pin with the tester (1 Mohm and 10 pF). Then:

1. Apply VDD, sink 140 uA from VCM, drive VINP and VINN to VCM and start
   CLK at 100 MHz.
2. Release RST_N and wait at least ten clock cycles for TRIM_DONE.
3. Stop CLK, set TEST_EN high and wait 50 ns.
4. For each weight code, apply +300 mV and then -300 mV differential input,
   wait 40 ns after each change, and read TP - TN.
5. The gain of each code is the difference of the two readings over
   600 mV. It must match the normal-mode gain within 2 % or 0.1 LSB,
   whichever is larger.
6. For the comparator, apply +20 mV and then -20 mV at code +31 with CLK
   running, and read CMP_OUT before each rising edge of CLK from the third
   cycle on.


6. Model
========

The Python model (`model/`) computes the product as the circuit does, from
tables that block runs give at the corner in question. Each V-I device runs
at the source-node level that its array side gives it, each array side
splits its current between the summing node and the dump as its table
gives for the code, the side current and the summing-node level, and both
sides meet the load. The operating point is found by iteration. The
dynamics are three real poles, the input pole of the V-I pair behind its
50 ohm source, the source-node pole gm_w / C_S and the output pole
1 / (R_L C_sum). The noise estimate passes the current noise of the V-I
pair and trim DAC through both inner poles, and the load noise through the
output pole. The model has no input for the comparator or the trim logic.

The parameters and the block runs that give them are listed below. Each
run is a plain deck in `benches/`, run by the model bench at the corner
that signoff gives.

====================================  ===================  =================================================
Parameter                             Deck                 Conditions
====================================  ===================  =================================================
IA, IB against input and SA/SB level  model_vi             sign switch and V-I pair, SA and SB held at
                                                           0.4 to 0.9 V, -300 to +300 mV, both signs
SA/SB level against side current      model_source_node    array at code +31, summing node held at
                                                           0 to 0.75 V
Output share of each side             model_array          array at every code, side current and
                                                           summing-node level swept
Trim currents into SA and SB          model_trim           V-I pair and trim DAC, SA and SB held at the
                                                           zero-input level, trim codes 15 to 17
Load resistance                       model_load           summing load alone
Input pole                            model_input          V-I pair behind 50 ohm, SA and SB held, -3 dB
                                                           point of IA - IB
C_S, C_sum                            budget               core at code +31 with three further taps,
                                                           differential probes at 1 GHz
C_sum of one tap alone                model_node           as budget without the further taps
Noise densities                       model_trim,          V-I pair and trim DAC, conducting array units,
                                      model_array_noise,   load
                                      model_load
====================================  ===================  =================================================

The model is held to the extracted core at tt by three figures of the
model bench, which runs the core's linearity, ac and inl decks in the same
run. The table below gives them at all four corners (`make model_inl`,
run of this version before the clean-clone run, as are the records
below). At tt the differential probes give C_S = 345.9 fF and C_sum =
268.3 fF, and the input pole lies at 8.97 GHz (design note 44 gives its
share of the -3 dB point).

===================================================  ============  =======  =======  =======  =======
Agreement with the extracted core                    Limit at tt   tt       ss_cold  ss_hot   ff_hot
===================================================  ============  =======  =======  =======  =======
End-point nonlinearity, difference (model_nl_match)  <= 1 pp       0.018    0.059    0.020    0.009
-3 dB point, difference (model_bandwidth)            <= 10 %       0.23 %   0.84 %   0.44 %   0.44 %
Per-code INL at +150 mV, worst difference            <= 0.1 LSB    0.0034   0.0118   0.0044   0.0058
(model_inl_match)
Model -3 dB point, GHz                               --            2.95     2.82     2.67     3.09
Model trim step, LSB (model_trim_step)               <= 0.4 LSB    0.237    0.200    0.248    0.246
===================================================  ============  =======  =======  =======  =======

Mismatch enters the model as relative errors of each bit's units on both
array sides, of each V-I pair's currents, of the two load halves and of
each trim DAC source. With every error at zero the model gives its nominal
figures exactly. The draws are Gaussian with the sigmas of the block runs
below, 40 fixed-seed samples at tt of each block alone with the kit's
mismatch on that block only (`make model_draws`). Draws are independent,
and both V-I pairs take the pair's sigma.

==================================  ===========================================  ==================
Error                               Sigma, % (bit 0 to bit 4)                    Block run
==================================  ===========================================  ==================
Array units, side A                 3.44, 2.29, 2.22, 0.99, 0.60                 unit_weights
Array units, side B                 3.10, 2.46, 1.52, 1.11, 0.64                 unit_weights
V-I pair, (IA - IB) / mean          0.53                                         vi_pair
Load, (R_SUMP - R_SUMN) / mean      0.27                                         load
Trim DAC sources                    0.68, 0.47, 0.34, 0.18, 0.12                 trim_dac_block
==================================  ===========================================  ==================

Three records come from the model. The weight INL at every input level
from -300 to +300 mV and both signs is worst at +-250 to +-300 mV near
code 22, with 0.39 LSB at tt, 0.28 at ss_cold, 0.26 at ss_hot and 0.44 at
ff_hot (`make model_inl`). The transfer surface over every input and code
is written at each corner (`make model_surface`). The trimmed weight INL at
+150 mV over 1,000 draws, each trimmed by the model's own search with an
ideal comparator, is given below (`make model_draws`). At ff_hot 2 of the
1,000 draws exceed the limit of 0.5 LSB, the worst at 0.509 LSB. The CI
rows run the transistors over 20 samples at each corner, with the trim at
its mid code (weight_inl_mismatch in section 4).

=========================  =======  =======  =======  =======
Trimmed INL, 1,000 draws   tt       ss_cold  ss_hot   ff_hot
=========================  =======  =======  =======  =======
Nominal, LSB               0.194    0.192    0.166    0.197
Median, LSB                0.306    0.290    0.285    0.315
99th percentile, LSB       0.465    0.436    0.455    0.479
Worst, LSB                 0.494    0.479    0.499    0.509
Yield at 0.5 LSB           100 %    100 %    100 %    99.8 %
Trim codes                 15-16    14-17    14-17    14-16
=========================  =======  =======  =======  =======


7. Curves
=========

The curves below are drawn by doc/curves.py from the run folders of the
clean-clone run named in the README (`make curves`). The transfer at code
+31 shows the output against the differential input at the four corners.

.. image:: transfer.png

The end-point INL at +150 mV follows the bow of the output units' channel
length modulation, with its extremes near codes -21 and +21.

.. image:: inl.png

The frequency response at code +31 carries three further tap cores on the
summing node.

.. image:: response.png

The start-up trim below is one mismatch sample at tt. The weight is forced
to +31 from the release of RST_N at 10 ns, four cycles settle the core, and
five decisions follow, one every 10 ns from 65 ns.

.. image:: trim.png

The three drawn blocks are the summing load, the V-I pair and the weighting
array.

.. image:: sum_load_layout.png

.. image:: vi_pair_layout.png

.. image:: weight_array_layout.png


8. Current density of the drawn blocks
======================================

Extraction is capacitance only, so every strap and via array of the drawn
blocks is sized by hand from its peak DC current at the kit's average DC
limits (Metal1 1 mA per um of width, Metal2 to Metal5 2 mA/um, 0.4 mA per
Via1 to Via4 cut). The peaks come from the currents bench at ff_hot, the
corner of the highest current, over trim codes 0, 16 and 31, weights +31,
0 and -31 and inputs of +300, 0 and -300 mV (`make bench BENCH=currents
CORNER=ff_hot`). The table below gives every DC net of the three drawn
blocks with its narrowest width or fewest cuts. Cut counts are read from
the written GDS. Shares of a unit or a row assume equal units.

=============  ==============================  ========  =====================  ============  =====
Block          Net and element                 Peak, mA  Narrowest drawn        Density       Share
=============  ==============================  ========  =====================  ============  =====
weight_array   SA, SB spine, Metal5            2.77      1.85 um                1.50 mA/um    75 %
               OA, OB spine, Metal4            2.77      1.85 um                1.50 mA/um    75 %
               OA, OB row strap, Metal3        0.71      0.48 um                1.49 mA/um    74 %
               OA, OB landing, via3            0.71      4 cuts                 0.18 mA/cut   45 %
               SA, SB row strap, Metal5        0.71      0.48 um                1.49 mA/um    74 %
               SA, SB stack, via2 to via4      0.37      2 cuts a level         0.18 mA/cut   46 %
               SA, SB stack links, Metal3, 4   0.37      0.30 um                1.22 mA/um    61 %
               SA, SB row strap, Metal2        0.45      0.30 um                1.49 mA/um    74 %
               Unit source, via1               0.089     1 cut                  0.089 mA/cut  22 %
               Unit stripe, Metal1             0.089     0.26 um                0.34 mA/um    34 %
               Unit risers, via1 and via2      0.089     1 cut                  0.089 mA/cut  22 %
               VSSD channel strap, Metal3      0.71      0.48 um                1.49 mA/um    74 %
               VSSD to the bus, via3 and via4  1.43      6 cuts                 0.24 mA/cut   60 %
               VSSD bus, Metal5                2.99      2.00 um                1.50 mA/um    75 %
vi_pair        SA, SB join, Metal4             2.50      1.67 um                1.49 mA/um    75 %
               SA, SB row tap, via3            1.36      5 cuts                 0.27 mA/cut   68 %
               SA, SB strap by the join        0.91      0.61 um Metal3         1.49 mA/um    74 %
               SA, SB strap                    0.46      0.4 um Metal3          1.14 mA/um    57 %
               Unit drain, via1 and via2       0.23      1 cut                  0.23 mA/cut   57 %
               Unit drain strip, Metal1        0.23      0.31 um                0.73 mA/um    73 %
               CS1, CS2 tie, Metal5            1.43      0.96 um                1.49 mA/um    75 %
               CS1, CS2 tie, via4              1.43      6 cuts                 0.24 mA/cut   60 %
               CS1, CS2 join, Metal4           0.90      1.0 um                 0.90 mA/um    45 %
               CS1, CS2 join, via3 and via2    0.90      5 cuts                 0.18 mA/cut   45 %
               CS1, CS2 strap, Metal2          0.65      0.55 um                1.17 mA/um    59 %
               Unit source, via1               0.11      1 cut                  0.11 mA/cut   28 %
               VCM, Metal3                     0.14      0.4 um                 0.35 mA/um    18 %
               CSR, via2                       0.14      1 cut                  0.14 mA/cut   35 %
               VDD to the switch copy, Metal2  0.14      0.3 um, 1 via1         0.47 mA/um    35 %
sum_load       SUMP, SUMN leg and run, M2, M3  1.38      2.0 um                 0.69 mA/um    35 %
               SUMP, SUMN corner, via2         1.38      16 cuts                0.087 mA/cut  22 %
               SUMP, SUMN head, via1           1.38      14 cuts                0.099 mA/cut  25 %
               SUMP, SUMN pin, Metal3          2.77      2.0 um, both ends      0.69 mA/um    35 %
               VSS plate at the pin, Metal2    2.99      2.4 um, both sides     0.62 mA/um    31 %
               VSS segment ends, via1          1.38      14 cuts                0.099 mA/cut  25 %
=============  ==============================  ========  =====================  ============  =====

The substrate-tie rings of all three blocks carry no DC current. The dump
current of the array returns on its own VSSD bus, which gustapweight_core
ties to VSS, and the summing load returns on the plate that holds its VSS
pin.
