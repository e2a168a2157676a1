* ============================================================================
* whole_harness.spice    whole IP with its surroundings for transients
* ============================================================================
* The deck defines the level sources vdiffs, w0s..w5s, rsts, clks and
* testens. Logic levels enter through a driver's 200 ohm and the clock
* through 50 ohm.

.include $ROOT/netlist/gustapweight.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supply, bias, preceding stage
* ----------------------------------------------------------------------------

vsupply   vdd   0     {vdd}
ibias     vcm   0     140u
einp      inp   vcm   vdiffs 0  0.5
einn      inn   vcm   vdiffs 0 -0.5
rsourcep  inp   vinp  50
rsourcen  inn   vinn  50

* ----------------------------------------------------------------------------
* Pins
* ----------------------------------------------------------------------------

rw0     w0s     w0      200
rw1     w1s     w1      200
rw2     w2s     w2      200
rw3     w3s     w3      200
rw4     w4s     w4      200
rw5     w5s     w5      200
rrst    rsts    rst_n   200
rtesten testens test_en 200
rclk    clks    clk     50

* One tap alone, so no further request reaches CMP_REQ_IN.
xdut  vinp vinn vcm w0 w1 w2 w3 w4 w5 clk rst_n test_en 0
+     sump sumn tp tn cmpout dec trim_done vdd 0 gustapweight

* ----------------------------------------------------------------------------
* Tester loads
* ----------------------------------------------------------------------------

rtp   tp     0  1meg
ctp   tp     0  10p
rtn   tn     0  1meg
ctn   tn     0  10p
rcmp  cmpout 0  1meg
ccmp  cmpout 0  10p
