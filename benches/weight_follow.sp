* weight_follow  weight pins from kit buffers, changed on CLK edges after the trim
.include weight_follow_stimulus.spice
.include whole_harness.spice
.option method=trap reltol=1e-3

* ----------------------------------------------------------------------------
* Pin drivers
* ----------------------------------------------------------------------------
* Each pin has its own kit buffer, so rising and falling bits cross VDD/2 a
* few picoseconds apart, as from any real driver.

xdrive0 w0s w0d vdd 0 sg13g2_buf_2
xdrive1 w1s w1d vdd 0 sg13g2_buf_2
xdrive2 w2s w2d vdd 0 sg13g2_buf_2
xdrive3 w3s w3d vdd 0 sg13g2_buf_2
xdrive4 w4s w4d vdd 0 sg13g2_buf_2
xdrive5 w5s w5d vdd 0 sg13g2_buf_2

.save v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(trim_done)
+ v(xdut.xtap.wc0) v(xdut.xtap.wc1) v(xdut.xtap.wc2) v(xdut.xtap.wc3) v(xdut.xtap.wc4) v(xdut.xtap.wc5)

.control
set num_threads=1
tran 0.25n 230n
let w0 = v(w0)
let w1 = v(w1)
let w2 = v(w2)
let w3 = v(w3)
let w4 = v(w4)
let w5 = v(w5)
let wc0 = v(xdut.xtap.wc0)
let wc1 = v(xdut.xtap.wc1)
let wc2 = v(xdut.xtap.wc2)
let wc3 = v(xdut.xtap.wc3)
let wc4 = v(xdut.xtap.wc4)
let wc5 = v(xdut.xtap.wc5)
let trim_done = v(trim_done)
set wr_singlescale
set wr_vecnames
wrdata weight_follow_wave.txt w0 w1 w2 w3 w4 w5 wc0 wc1 wc2 wc3 wc4 wc5 trim_done
.endc
.end
