* model_load  summing-load voltage against current, and its noise
* ============================================================================
* model_load.sp    load characteristic of SUMP and SUMN
* ============================================================================
* ngspice 45 runs no .noise under KLU, so this deck keeps Sparse 1.3.

.option sparse

* ----------------------------------------------------------------------------
* Both sides fed by one level, 1 mA per volt
* ----------------------------------------------------------------------------

xload     sump sumn 0  sum_load
vlevel    level  0      0.8  ac 1
gsump     0      sump   level 0  1m
gsumn     0      sumn   level 0  1m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vlevel 0 3.2 0.05
let current = v(level) * 1e-3
let node_p = v(sump)
let node_n = v(sumn)
wrdata model_load.txt current node_p node_n

* noise of SUMP - SUMN at the current of code +31 and zero input
noise v(sump, sumn) vlevel dec 20 1meg 10g
setplot previous
let density = onoise_spectrum
wrdata model_noise_load.txt density
.endc
.end
