* fullscale_bcs  full scale with the rppd load at its best-case sheet resistance
.include core_harness.spice
.option method=gear reltol=1e-4

* The corner's transistors meet the load at its lowest resistance, the
* crossing where full scale is least. The value is the rppd sheet of the
* kit's res_bcs section (cornerRES.lib), set after the corner's own.
.param rsh_rppd = 234.0

.control
set num_threads=1
op
let vout_mv = (v(sump) - v(sumn)) * 1000
print vout_mv
.endc
.end
