* noise  output noise at code +31, estimated from .noise
.include core_harness.spice
.param vin=0
* ngspice 45 runs no .noise under KLU, so this deck keeps Sparse 1.3.
.option method=gear reltol=1e-4 sparse

.control
set num_threads=1
noise v(sump, sumn) vdiff dec 20 1meg 10g
setplot noise2
let vout_rms_uv = onoise_total * 1e6
print vout_rms_uv
.endc
.end
