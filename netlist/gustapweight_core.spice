* ============================================================================
* gustapweight_core.spice    analog blocks of one tap
* ============================================================================
* The core puts only array drains on SUMP and SUMN. Load, comparator and
* test mux belong to the summing node, which further taps share.

.subckt gustapweight_core VINP VINN VCM W0 W1 W2 W3 W4 W5 T0 T1 T2 T3 T4 TH
+ SUMP SUMN VDD VSS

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

xarray  sa sb W0 W1 W2 W3 W4 SUMN SUMP VDD VSS VSS  weight_array
xtrim   T0 T1 T2 T3 T4 TH VCM sa sb VDD VSS         trim_dac

.ends gustapweight_core
