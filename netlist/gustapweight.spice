* ============================================================================
* gustapweight.spice    one tap with the shared summing load
* ============================================================================

.include gustapweight_tap.spice

.subckt gustapweight VINP VINN VCM W0 W1 W2 W3 W4 W5 CLK RST_N TEST_EN
+ SUMP SUMN TP TN CMP_OUT TRIM_DONE VDD VSS

xtap    VINP VINN VCM W0 W1 W2 W3 W4 W5 CLK RST_N TEST_EN
+       SUMP SUMN TP TN CMP_OUT TRIM_DONE VDD VSS
+       gustapweight_tap
xload   SUMP SUMN VSS                             sum_load

.ends gustapweight
