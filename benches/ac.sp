* ac  bandwidth at code +31 with three further taps on the summing node
.include core_harness.spice
.param vin=0
.option method=gear reltol=1e-4

.include further_taps.spice

.control
set num_threads=1
ac dec 40 10meg 20g
let vout = abs(v(sump) - v(sumn))
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt vout
.endc
.end
