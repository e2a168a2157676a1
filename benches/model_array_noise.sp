* model_array_noise  current noise of the array units at code +31
* ============================================================================
* model_array_noise.sp    noise of the conducting array units
* ============================================================================
* vsource and vnode, the source and summing-node levels at zero input, come
* from the model script. ngspice 45 runs no .noise under KLU, so this deck
* keeps Sparse 1.3.

.option sparse

* ----------------------------------------------------------------------------
* Array at code +31, source nodes and outputs held
* ----------------------------------------------------------------------------
* With SA and SB held, every unit's own noise current leaves through OA and
* OB. In the core it reaches them only above the source-node pole.

xarray    sa sb vdd vdd vdd vdd vdd oa ob vdd 0 0  weight_array
vsupply   vdd    0      {vdd}
vhold     hold   0      {vsource}  ac 1
vsa       sa     hold   0
vsb       sb     hold   0
vnode     node   0      {vnode}
voa       oa     node   0
vob       ob     node   0

* output currents copied onto nodes at 1 V per A, for .noise
hoa       noa    0      voa 1
hob       nob    0      vob 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(nob, noa) vhold dec 20 1meg 10g
setplot previous
let density = onoise_spectrum
wrdata model_noise_array.txt density
.endc
.end
