* ============================================================================
* further_taps.spice    three further taps at code 0 on the summing node
* ============================================================================
* Each further core has its own bias and holds its inputs at its own VCM,
* so its V-I pair runs at IA and its array dumps all of it, exactly as a
* joined tap after its trim with W = 0.

.subckt further_tap SUMP SUMN VDD VSS
ibias  vcm 0 140u
xcore  vcm vcm vcm VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS
+      SUMP SUMN VDD VSS gustapweight_core
.ends further_tap

xtap1 sump sumn vdd 0 further_tap
xtap2 sump sumn vdd 0 further_tap
xtap3 sump sumn vdd 0 further_tap
