* ============================================================================
* gustapweight_node.spice    summing load, comparator and test path
* ============================================================================

.subckt gustapweight_node SUMP SUMN CLK CMP_REQ CMP_REQ_IN TEST_EN DEC TP TN
+ CMP_OUT VDD VSS

xload   SUMP SUMN VSS                             sum_load

* ----------------------------------------------------------------------------
* Comparator, requested by any tap
* ----------------------------------------------------------------------------

xor     cmp_en CMP_REQ CMP_REQ_IN VDD VSS         sg13g2_or2_1
xcmp    SUMP SUMN CLK cmp_en DEC VDD VSS          comparator

* ----------------------------------------------------------------------------
* Test path
* ----------------------------------------------------------------------------

xmux    SUMP SUMN TEST_EN DEC TP TN CMP_OUT VDD VSS test_mux

.ends gustapweight_node
