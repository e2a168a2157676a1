* testmode  start-up trim, then CMP_OUT decisions in test mode with the clock running
.include testmode_stimulus.spice
.include whole_harness.spice
.option method=trap reltol=1e-3
.save v(sump) v(sumn) v(vdiffs) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(trim_done) v(test_en)
+ v(cmpout) v(clk) v(xdut.xtap.t0) v(xdut.xtap.t1) v(xdut.xtap.t2) v(xdut.xtap.t3) v(xdut.xtap.t4)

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
let test_en = v(test_en)
let cmpout = v(cmpout)
let clk = v(clk)
let t0 = v(xdut.xtap.t0)
let t1 = v(xdut.xtap.t1)
let t2 = v(xdut.xtap.t2)
let t3 = v(xdut.xtap.t3)
let t4 = v(xdut.xtap.t4)
set wr_singlescale
set wr_vecnames
wrdata testmode_wave.txt vout vin w0 w1 w2 w3 w4 w5 trim_done test_en cmpout clk t0 t1 t2 t3 t4
.endc
.end
