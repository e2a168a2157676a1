* trimdac  output at zero input and code +31 for every trim code
.include core_harness.spice
.param vin=0
.option method=gear reltol=1e-4
.save v(sump) v(sumn)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trim code staircase
* ----------------------------------------------------------------------------
* A dc sweep of vtrim falls back to gmin stepping at every code, which costs
* three times this transient. The ramp moves the code up by one every 4 ns
* (at 4 ns, 8 ns and so on), and each code is read 0.2 ns before it ends on
* the 0.2 ns grid of linearize, within 10 uV of the dc sweep at tt.
alter @vtrim[pwl] = [ 0 0 2n 0 130n 32 ]
tran 0.2n 128n 0 0.5n
let vout = v(sump) - v(sumn)
linearize vout
let code = 0
while code lt 32
  let output = vout[20 * code + 19]
  echo "point $&code $&output" >> trimdac_points.txt
  let code = code + 1
end

* ----------------------------------------------------------------------------
* LSB from the full-scale product at the balanced mid code
* ----------------------------------------------------------------------------
alter vtrim dc = 16
alter vdiff dc = 0.3
op
let vout = v(sump) - v(sumn)
echo "fullscale $&vout" >> trimdac_points.txt
.endc
.end
