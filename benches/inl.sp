* inl  output at +150 mV for every code, sign and magnitude
.include core_harness.spice
.param vin=0.15
.save v(sump) v(sumn) v(vdd) v(w0s) v(w1s) v(w2s) v(w3s) v(w4s) v(w5s)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Weight sweep in Gray order, each point from the last
* ----------------------------------------------------------------------------
* In binary order up to five bits change at a step and Newton fell back to
* gmin stepping at nine of the 63 points; in Gray order one bit changes.
* The code of each point is read back from the bit levels that were applied.
alter vgray dc = 1
dc vweight -31 31 1
let vout = v(sump) - v(sumn)
let magnitude = v(w0s) + 2 * v(w1s) + 4 * v(w2s) + 8 * v(w3s) + 16 * v(w4s)
let codes = floor(magnitude / v(vdd) + 0.5) * (1 - 2 * floor(v(w5s) / v(vdd) + 0.5))
let index = 0
while index lt length(vout)
  let code = codes[index]
  let output = vout[index]
  echo "point $&code $&output" >> inl_points.txt
  let index = index + 1
end

* ----------------------------------------------------------------------------
* LSB from the full-scale product, in binary order again
* ----------------------------------------------------------------------------
alter vgray dc = 0
alter vweight dc = 31
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> inl_points.txt
.endc
.end
