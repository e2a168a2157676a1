* ============================================================================
* gustapweight_tap.spice    one tap with its trim logic
* ============================================================================
* Further taps join SUMP and SUMN as this cell, take the node's DEC and send
* CMP_REQ to the node's CMP_REQ_IN.

.include gustapweight_core.spice
.include trim_logic.spice

.subckt gustapweight_tap VINP VINN VCM W0 W1 W2 W3 W4 W5 CLK RST_N TEST_EN DEC
+ SUMP SUMN CMP_REQ TRIM_DONE VDD VSS

xlogic  CLK RST_N DEC TEST_EN W0 W1 W2 W3 W4 W5
+       wc0 wc1 wc2 wc3 wc4 wc5 t0 t1 t2 t3 t4 CMP_REQ TRIM_DONE VDD VSS
+       trim_logic

* The half-step source follows TRIM_DONE, so it moves to SA after the last
* decision and centres the residual on the comparator's trip point.
xcore   VINP VINN VCM wc0 wc1 wc2 wc3 wc4 wc5 t0 t1 t2 t3 t4 TRIM_DONE
+       SUMP SUMN VDD VSS
+       gustapweight_core

.ends gustapweight_tap
