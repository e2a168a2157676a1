* fullscale  output at +300 mV, code +31, trim 10000
.include core_harness.spice
.option method=gear reltol=1e-4

.control
set num_threads=1
op
let vout_mv = (v(sump) - v(sumn)) * 1000
let lsb_mv = vout_mv / 31
let sump_mv = v(sump) * 1000
let vcm_v = v(vcm)
print vout_mv lsb_mv sump_mv vcm_v
.endc
.end
