* ============================================================================
* core_harness.spice    core, shared load and its surroundings
* ============================================================================
* Static benches alter the level sources from .control. The tester pins
* carry their 1 Mohm and 10 pF although test mode is off.

.include $ROOT/netlist/gustapweight_core.spice

.param vin=0.3 w0=1 w1=1 w2=1 w3=1 w4=1 w5=0 t0=0 t1=0 t2=0 t3=0 t4=1

* ----------------------------------------------------------------------------
* Supply, bias, preceding stage
* ----------------------------------------------------------------------------

vsupply   vdd   0     {vdd}
ibias     vcm   0     140u
vdiff     vdiff 0     dc {vin} ac 1
einp      inp   vcm   vdiff 0  0.5
einn      inn   vcm   vdiff 0 -0.5
rsourcep  inp   vinp  50
rsourcen  inn   vinn  50

* ----------------------------------------------------------------------------
* Code levels through a buffer's 200 ohm
* ----------------------------------------------------------------------------

vw0  w0s  0  {w0*vdd}
vw1  w1s  0  {w1*vdd}
vw2  w2s  0  {w2*vdd}
vw3  w3s  0  {w3*vdd}
vw4  w4s  0  {w4*vdd}
vw5  w5s  0  {w5*vdd}
vt0  t0s  0  {t0*vdd}
vt1  t1s  0  {t1*vdd}
vt2  t2s  0  {t2*vdd}
vt3  t3s  0  {t3*vdd}
vt4  t4s  0  {t4*vdd}
rw0  w0s  w0  200
rw1  w1s  w1  200
rw2  w2s  w2  200
rw3  w3s  w3  200
rw4  w4s  w4  200
rw5  w5s  w5  200
rt0  t0s  t0  200
rt1  t1s  t1  200
rt2  t2s  t2  200
rt3  t3s  t3  200
rt4  t4s  t4  200
vclk     clk    0  0
vcmpen   cmpen  0  0
vtesten  testen 0  0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut  vinp vinn vcm w0 w1 w2 w3 w4 w5 t0 t1 t2 t3 t4 clk cmpen testen dec
+     sump sumn tp tn cmpout vdd 0 gustapweight_core
xload sump sumn 0 sum_load

rtp   tp     0  1meg
ctp   tp     0  10p
rtn   tn     0  1meg
ctn   tn     0  10p
rcmp  cmpout 0  1meg
ccmp  cmpout 0  10p
