* testmode  gain at the test pins against the normal gain, every code, and CMP_OUT decisions
.include testmode_stimulus.spice
.include whole_harness.spice
* The testmode run is the longest of the whole-IP transients, so it runs at
* reltol 1e-3 like the trim bench, with a 0.25 ns print step.
.option method=gear reltol=1e-3
.save v(sump) v(sumn) v(tp) v(tn) v(vdiffs) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(trim_done) v(test_en)
+ v(cmpout) v(clk)

.control
set num_threads=1
tran 0.25n 2270n
let vout = v(sump) - v(sumn)
let vtest = v(tp) - v(tn)
let vin = v(vdiffs)
let w0 = v(w0)
let w1 = v(w1)
let w2 = v(w2)
let w3 = v(w3)
let w4 = v(w4)
let w5 = v(w5)
let trim_done = v(trim_done)
let test_en = v(test_en)
let cmpout = v(cmpout)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata testmode_wave.txt vout vtest vin w0 w1 w2 w3 w4 w5 trim_done test_en cmpout clk
.endc
.end
