* inl  output at +150 mV for every code, sign and magnitude
.include core_harness.spice
.param vin=0.15
* KLU stops this sweep at one mismatch sample of the extracted array
* (timestep too small at code 4), so the deck keeps Sparse 1.3.
.option method=gear reltol=1e-4 sparse
.save v(sump) v(sumn) v(weight)

.control
set num_threads=1

* weight sweep, each point from the last
dc vweight -31 31 1
let vout = v(sump) - v(sumn)
let codes = v(weight)
let index = 0
while index lt length(vout)
  let code = codes[index]
  let output = vout[index]
  echo "point $&code $&output" >> inl_points.txt
  let index = index + 1
end

* LSB from the full-scale product
alter vweight dc = 31
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> inl_points.txt
.endc
.end
