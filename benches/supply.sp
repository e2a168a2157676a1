* supply  output change for a 50 mV supply step and at DC, codes +31 and 0
.include drive_harness.spice
.include further_taps.spice
.option method=gear reltol=1e-4
.save v(sump) v(sumn) v(vdd)

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Code +31 at +300 mV, then code 0. The pin buffers sit on the stepped
* supply, so a high pin follows it.

vw0  w0s  0  {vdd}
vw1  w1s  0  {vdd}
vw2  w2s  0  {vdd}
vw3  w3s  0  {vdd}
vw4  w4s  0  {vdd}
vw5  w5s  0  0

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Step of 50 mV about the corner's supply, at DC and with a 100 ps edge
* ----------------------------------------------------------------------------
* The replica's VDD - VCM, which sets the V-I current, recovers from the
* step with a time constant of about 4 ns at tt, so the step is held for
* 20 ns.
let supply = @vsupply[dc]
let low = supply - 25m
let high = supply + 25m
foreach code 31 0
  if $code = 0
    alter vw0 dc = 0
    alter vw1 dc = 0
    alter vw2 dc = 0
    alter vw3 dc = 0
    alter vw4 dc = 0
  end
  alter vsupply dc = $&low
  op
  let rail = v(vdd)
  let output = v(sump) - v(sumn)
  echo "dc $code $&rail $&output" >> supply_points.txt
  alter vsupply dc = $&high
  op
  let rail = v(vdd)
  let output = v(sump) - v(sumn)
  echo "dc $code $&rail $&output" >> supply_points.txt

  alter @vsupply[pwl] = [ 0 $&low 2n $&low 2.1n $&high ]
  tran 20p 22n 0 50p
  let vout = v(sump) - v(sumn)
  let rail = v(vdd)
  set wr_singlescale
  set wr_vecnames
  wrdata supply_{$code}.txt vout rail
end
.endc
.end
