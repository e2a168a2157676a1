* inl  output at +150 mV for every code, sign and magnitude
.include core_harness.spice
.param vin=0.15
.option method=gear reltol=1e-4

.control
set num_threads=1
let supply = @vsupply[dc]
let code = -31
while code lt 32
  let magnitude = abs(code)
  alter vw0 dc = supply * (magnitude % 2)
  alter vw1 dc = supply * (floor(magnitude / 2) % 2)
  alter vw2 dc = supply * (floor(magnitude / 4) % 2)
  alter vw3 dc = supply * (floor(magnitude / 8) % 2)
  alter vw4 dc = supply * (floor(magnitude / 16) % 2)
  alter vw5 dc = supply * (code lt 0)
  op
  let vout = v(sump) - v(sumn)
  echo "point $&code $&vout" >> inl_points.txt
  let code = code + 1
end

* LSB from the full-scale product
alter vw0 dc = supply
alter vw1 dc = supply
alter vw2 dc = supply
alter vw3 dc = supply
alter vw4 dc = supply
alter vw5 dc = 0
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> inl_points.txt
.endc
.end
