* ============================================================================
* drive_harness.spice    core with its pins on the kit's buffers, for transients
* ============================================================================
* The deck defines the weight level sources w0s..w5s. The trim code is 16
* with TH low, as in the static harness.

.include core_supply.spice

* ----------------------------------------------------------------------------
* Preceding stage
* ----------------------------------------------------------------------------
* The preceding stage senses VCM through an ideal buffer and drives the
* inputs from its own 50 ohm. Sources floating on VCM, as in the static
* harness, would return the V-I gates' kick at a sign change into VCM,
* which doubled the settling of a change to +31 at tt (2.1 against 1.1 ns).

ecm       cm    0     vcm   0  1
vdiff     vdiff 0     dc {vin} ac 1
einp      inp   cm    vdiff 0  0.5
einn      inn   cm    vdiff 0 -0.5
rsourcep  inp   vinp  50
rsourcen  inn   vinn  50

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------
* Each pin is driven by sg13g2_buf_2 on VDD, as the trim logic drives the
* core, so the levels follow the supply and the edges are the buffer's own.

xbw0  w0  w0s  vdd 0  sg13g2_buf_2
xbw1  w1  w1s  vdd 0  sg13g2_buf_2
xbw2  w2  w2s  vdd 0  sg13g2_buf_2
xbw3  w3  w3s  vdd 0  sg13g2_buf_2
xbw4  w4  w4s  vdd 0  sg13g2_buf_2
xbw5  w5  w5s  vdd 0  sg13g2_buf_2
xbt0  t0  t0s  vdd 0  sg13g2_buf_2
xbt1  t1  t1s  vdd 0  sg13g2_buf_2
xbt2  t2  t2s  vdd 0  sg13g2_buf_2
xbt3  t3  t3s  vdd 0  sg13g2_buf_2
xbt4  t4  t4s  vdd 0  sg13g2_buf_2
xbth  th  ths  vdd 0  sg13g2_buf_2

vt0  t0s  0  0
vt1  t1s  0  0
vt2  t2s  0  0
vt3  t3s  0  0
vt4  t4s  0  {vdd}
vth  ths  0  0

.include core_node.spice
