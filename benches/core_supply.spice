* ============================================================================
* core_supply.spice    netlists, supply and bias of a core bench
* ============================================================================

.include $ROOT/netlist/gustapweight_core.spice
.include $ROOT/netlist/gustapweight_node.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vin=0.3 weight=31 trim=16 th=0 cm_offset=0 ibias_scale=1

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsupply   vdd   0     {vdd}
ibias     vcm   0     {140u * ibias_scale}
