* ============================================================================
* gustapweight_tap.spice    one tap with its trim logic, no load
* ============================================================================

.include gustapweight_core.spice
.include trim_logic.spice

.subckt gustapweight_tap VINP VINN VCM W0 W1 W2 W3 W4 W5 CLK RST_N TEST_EN
+ SUMP SUMN TP TN CMP_OUT TRIM_DONE VDD VSS

xlogic  CLK RST_N dec TEST_EN W0 W1 W2 W3 W4 W5
+       wc0 wc1 wc2 wc3 wc4 wc5 t0 t1 t2 t3 t4 cmp_en TRIM_DONE VDD VSS
+       trim_logic

xcore   VINP VINN VCM wc0 wc1 wc2 wc3 wc4 wc5 t0 t1 t2 t3 t4
+       CLK cmp_en TEST_EN dec SUMP SUMN TP TN CMP_OUT VDD VSS
+       gustapweight_core

.ends gustapweight_tap
