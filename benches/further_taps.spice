* ============================================================================
* further_taps.spice    three further taps at code 0 on the summing node
* ============================================================================
* Each array's source nodes are fed at IA by a copy of MA biased from VCM.

.subckt further_tap SUMP SUMN VCM VDD VSS
xma  sa VCM VDD VDD sg13_lv_pmos w=98u l=0.2u ng=8 as=22.3p ad=18.6p ps=126u pd=101u
xmb  sb VCM VDD VDD sg13_lv_pmos w=98u l=0.2u ng=8 as=22.3p ad=18.6p ps=126u pd=101u
xarray sa sb VSS VSS VSS VSS VSS SUMN SUMP VDD VSS weight_array
.ends further_tap

xtap1 sump sumn vcm vdd 0 further_tap
xtap2 sump sumn vcm vdd 0 further_tap
xtap3 sump sumn vcm vdd 0 further_tap
