* trimdac  output at zero input and code +31 for every trim code
.include core_harness.spice
.param vin=0
.option method=gear reltol=1e-4
.save v(sump) v(sumn) v(vdd) v(t0s) v(t1s) v(t2s) v(t3s) v(t4s)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trim code sweep in Gray order, each point from the last
* ----------------------------------------------------------------------------
* In binary order several bits change at a step and Newton fell back to
* gmin stepping at every code; in Gray order one bit changes. The code of
* each point is read back from the bit levels that were applied.
alter vtgray dc = 1
dc vtrim 0 31 1
let vout = v(sump) - v(sumn)
let bits = v(t0s) + 2 * v(t1s) + 4 * v(t2s) + 8 * v(t3s) + 16 * v(t4s)
let codes = floor(bits / v(vdd) + 0.5)
let index = 0
while index lt length(vout)
  let code = codes[index]
  let output = vout[index]
  echo "point $&code $&output" >> trimdac_points.txt
  let index = index + 1
end

* ----------------------------------------------------------------------------
* LSB from the full-scale product at the balanced mid code
* ----------------------------------------------------------------------------
alter vtgray dc = 0
alter vtrim dc = 16
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> trimdac_points.txt
.endc
.end
