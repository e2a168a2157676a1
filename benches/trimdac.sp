* trimdac  output at zero input and code +31 for every trim code
.include core_harness.spice
.param vin=0
.option method=gear reltol=1e-4
.save v(sump) v(sumn) v(trim)

.control
set num_threads=1

* trim sweep, each point from the last
dc vtrim 0 31 1
let vout = v(sump) - v(sumn)
let codes = v(trim)
let index = 0
while index lt length(vout)
  let code = codes[index]
  let output = vout[index]
  echo "point $&code $&output" >> trimdac_points.txt
  let index = index + 1
end

* LSB from the full-scale product at the balanced mid code
alter vtrim dc = 16
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> trimdac_points.txt
.endc
.end
