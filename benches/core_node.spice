* ============================================================================
* core_node.spice    core on its summing node, tester loads
* ============================================================================
* The tester pins carry their 1 Mohm and 10 pF although test mode is off,
* and the comparator is isolated.

vclk     clk    0  0
vcmpreq  cmpreq 0  0
vtesten  testen 0  0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut  vinp vinn vcm w0 w1 w2 w3 w4 w5 t0 t1 t2 t3 t4 th sump sumn vdd 0
+     gustapweight_core
xnode sump sumn clk cmpreq cmpreq testen dec tp tn cmpout vdd 0
+     gustapweight_node

rtp   tp     0  1meg
ctp   tp     0  10p
rtn   tn     0  1meg
ctn   tn     0  10p
rcmp  cmpout 0  1meg
ccmp  cmpout 0  10p
