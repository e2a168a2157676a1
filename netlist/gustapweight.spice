* ============================================================================
* gustapweight.spice    one tap on its summing node
* ============================================================================

.include gustapweight_tap.spice
.include gustapweight_node.spice

.subckt gustapweight VINP VINN VCM W0 W1 W2 W3 W4 W5 CLK RST_N TEST_EN CMP_REQ_IN
+ SUMP SUMN TP TN CMP_OUT DEC TRIM_DONE VDD VSS

xtap    VINP VINN VCM W0 W1 W2 W3 W4 W5 CLK RST_N TEST_EN DEC
+       SUMP SUMN cmp_req TRIM_DONE VDD VSS
+       gustapweight_tap
xnode   SUMP SUMN CLK cmp_req CMP_REQ_IN TEST_EN DEC TP TN CMP_OUT VDD VSS
+       gustapweight_node

.ends gustapweight
