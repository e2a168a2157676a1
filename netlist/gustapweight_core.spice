* ============================================================================
* gustapweight_core.spice    analog blocks of one tap, no load
* ============================================================================
* The summing load is shared by the taps, so it sits one level up. Further
* taps join SUMP and SUMN as this cell.

.subckt gustapweight_core VINP VINN VCM W0 W1 W2 W3 W4 W5 T0 T1 T2 T3 T4
+ CLK CMP_EN TEST_EN DEC SUMP SUMN TP TN CMP_OUT VDD VSS

* ----------------------------------------------------------------------------
* Sign and V-I conversion
* ----------------------------------------------------------------------------
* W5 low powers the pair whose MA sees VINP, W5 high the crossed pair.

xsign   W5 cs1 cs2 VDD VSS                        sign_switch
xvi     VINP VINN cs1 cs2 sa sb VCM VDD VSS       vi_pair

* ----------------------------------------------------------------------------
* Weighting and trim
* ----------------------------------------------------------------------------
* OA drives SUMN and OB drives SUMP, so a positive input at a positive
* weight lifts SUMP above SUMN.

xarray  sa sb W0 W1 W2 W3 W4 SUMN SUMP VDD VSS    weight_array
xtrim   T0 T1 T2 T3 T4 VCM sa sb VDD VSS          trim_dac

* ----------------------------------------------------------------------------
* Comparator and test path
* ----------------------------------------------------------------------------

xcmp    SUMP SUMN CLK CMP_EN DEC VDD VSS          comparator
xmux    SUMP SUMN TEST_EN DEC TP TN CMP_OUT VDD VSS test_mux

.ends gustapweight_core
