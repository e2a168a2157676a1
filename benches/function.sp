* function  products of the whole IP after the start-up trim
.include function_stimulus.spice
.include whole_harness.spice
* The print step sets the largest time step, and 0.25 ns resolves every
* edge that the measurement reads. At reltol 1e-3 the worst product error
* at tt moved by 0.001 LSB against 1e-4, at 60 % of the cost (design note 25).
* The trapezoidal rule moved it by at most 0.003 LSB against gear at a
* quarter less cost (design note 52).
.option method=trap reltol=1e-3
.save v(sump) v(sumn) v(vdiffs) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(trim_done)

.control
set num_threads=1
tran 0.25n 290n
let vout = v(sump) - v(sumn)
let vin = v(vdiffs)
let w0 = v(w0)
let w1 = v(w1)
let w2 = v(w2)
let w3 = v(w3)
let w4 = v(w4)
let w5 = v(w5)
let trim_done = v(trim_done)
set wr_singlescale
set wr_vecnames
wrdata function_wave.txt vout vin w0 w1 w2 w3 w4 w5 trim_done
.endc
.end
