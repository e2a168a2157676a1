* settling  weight change from -31 to +31 and back at +300 mV
.include drive_harness.spice
.include further_taps.spice
.option method=gear reltol=1e-4
.save v(sump) v(sumn) v(w5)

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Only the sign bit moves. Its 50 ps edges into the pin buffer are those of
* the trim logic's output bridge.

vw0  w0s  0  {vdd}
vw1  w1s  0  {vdd}
vw2  w2s  0  {vdd}
vw3  w3s  0  {vdd}
vw4  w4s  0  {vdd}
vw5  w5s  0  pwl(0 {vdd} 3n {vdd} 3.05n 0 11n 0 11.05n {vdd})

.control
set num_threads=1
tran 20p 19n
let vout = v(sump) - v(sumn)
let w5 = v(w5)
set wr_singlescale
set wr_vecnames
wrdata settling_wave.txt vout w5
.endc
.end
