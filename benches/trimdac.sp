* trimdac  output at zero input and code +31 for every trim code
.include core_harness.spice
.param vin=0
.option method=gear reltol=1e-4

.control
set num_threads=1
let supply = @vsupply[dc]
let trim = 0
while trim lt 32
  alter vt0 dc = supply * (trim % 2)
  alter vt1 dc = supply * (floor(trim / 2) % 2)
  alter vt2 dc = supply * (floor(trim / 4) % 2)
  alter vt3 dc = supply * (floor(trim / 8) % 2)
  alter vt4 dc = supply * (floor(trim / 16) % 2)
  op
  let vout = v(sump) - v(sumn)
  echo "point $&trim $&vout" >> trimdac_points.txt
  let trim = trim + 1
end

* LSB from the full-scale product at mid-scale trim
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = supply
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> trimdac_points.txt
.endc
.end
