* model_source_node  source-node level of the array against side current
* ============================================================================
* model_source_node.sp    array input characteristic at code +31
* ============================================================================

* ----------------------------------------------------------------------------
* Array with both side currents set by one level, outputs held
* ----------------------------------------------------------------------------
* vlevel sets 1 mA per volt into SA and into SB. The outputs are held at a
* swept level, because a higher summing node lifts the source nodes and so
* takes drain voltage from the V-I devices. The node levels reach 0.75 V,
* as in the array deck.

xarray    sa sb vdd vdd vdd vdd vdd oa ob vdd 0 0  weight_array
vsupply   vdd    0      {vdd}
vlevel    level  0      0.8
gsa       vdd    sa     level 0  1m
gsb       vdd    sb     level 0  1m
vnode     node   0      0.1
voa       oa     node   0
vob       ob     node   0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel 0.05 3.2 0.05 vnode 0 0.75 0.15
let side = v(level) * 1e-3
let node = v(node)
let source_a = v(sa)
let source_b = v(sb)
wrdata model_source_node.txt side node source_a source_b
.endc
.end
