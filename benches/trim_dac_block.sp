* trim_dac block bench
* ==============================================================================
* trim_dac_block.sp    trim DAC current, steps and DNL over codes
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias and held source nodes
* ------------------------------------------------------------------------------
vdd     vdd   0   {vdd}
ibias   vcm   0   140u
xrep0   vcm   vcm csr vdd sg13_lv_pmos w=11.76u l=0.24u ng=2 m=1
+       as=3.9984p ad=2.2344p ps=24.88u pd=12.52u
xrep1   vcm   vcm csr vdd sg13_lv_pmos w=11.76u l=0.24u ng=2 m=1
+       as=3.9984p ad=2.2344p ps=24.88u pd=12.52u
xsr     csr   0   vdd vdd sg13_lv_pmos w=21.8u l=0.13u ng=4 m=1
+       as=5.777p ad=4.142p ps=34.82u pd=23.32u
vsa     sa    0   0.65
vsb     sb    0   0.65

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
* The code is one swept source and the bits follow it as logic levels, so the
* whole sweep is a single dc analysis with one mismatch draw.
vcode   code  0   0
bt0     t0    0   v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bt1     t1    0   v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bt2     t2    0   v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bt3     t3    0   v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bt4     t4    0   v = {vdd} * floor((v(code) + 0.5) / 16)

vth     th    0   0
xdac    t0 t1 t2 t3 t4 th vcm sa sb vdd 0 trim_dac

.control
set num_threads=1

* Newton from the previous point fails at every bit flip, so each point is
* sent straight to gmin stepping, which shortens the run by up to a quarter.
option noopiter
dc vcode 0 31 1
let idiff  = i(vsa) - i(vsb)
let itotal = i(vsa) + i(vsb)

* figures
if length(idiff) eq 32
  let step        = idiff[1,31] - idiff[0,30]
  let mean_step   = (idiff[31] - idiff[0]) / 31
  let unit_ua     = 1e6 * mean(itotal) / 32
  let step_max_ua = 1e6 * vecmax(step)
  let step_min_ua = 1e6 * vecmin(step)
  let dnl_max_lsb = vecmax(abs(step / mean_step - 1))
  print unit_ua
  print step_max_ua
  print step_min_ua
  print dnl_max_lsb

  * each source's error against the mean step, for the model's draws
  let bit_error_0 = (idiff[1] - idiff[0]) / mean_step - 1
  let bit_error_1 = (idiff[2] - idiff[0]) / (2 * mean_step) - 1
  let bit_error_2 = (idiff[4] - idiff[0]) / (4 * mean_step) - 1
  let bit_error_3 = (idiff[8] - idiff[0]) / (8 * mean_step) - 1
  let bit_error_4 = (idiff[16] - idiff[0]) / (16 * mean_step) - 1
  print bit_error_0 bit_error_1 bit_error_2 bit_error_3 bit_error_4
else
  echo "trim_dac_block: the code sweep did not finish, no figures"
end
.endc

.end
