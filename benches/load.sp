* load  resistance of each sum_load side at 0.7 mA, and their mismatch
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Both sides carry the code +31 current of one tap
* ----------------------------------------------------------------------------

xload  sump sumn 0  sum_load
isump  0 sump  700u
isumn  0 sumn  700u

.control
set num_threads=1
op
let r_sump_ohm = v(sump) / 700u
let r_sumn_ohm = v(sumn) / 700u
let mismatch_pct = 200 * (r_sump_ohm - r_sumn_ohm) / (r_sump_ohm + r_sumn_ohm)
print r_sump_ohm r_sumn_ohm mismatch_pct
.endc
.end
