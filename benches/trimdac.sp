* trimdac  output at zero input and code +31 for every trim code
.include core_harness.spice
.param vin=0
* A code step is a 50 ps edge between two 4 ns holds, which gives the time
* step a breakpoint at each code, and trtol 20 lets it grow through each
* hold. Against the ramp that this replaced, every code read within 2 uV at
* tt in 73 % of the time, and against a dc sweep the largest step read
* 0.003 LSB high at ss_hot, as the ramp did. Holds of 3 ns read 0.007 LSB
* high there. With the breakpoints, reltol 1e-3 reads every code within
* 2 uV of 1e-4 at tt and ss_hot in three quarters of the time; on the ramp
* it had moved the largest step by 0.09 LSB.
.option method=gear reltol=1e-3 trtol=20
.save v(sump) v(sumn)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Trim code staircase
* ----------------------------------------------------------------------------
* A dc sweep of vtrim falls back to gmin stepping at most codes, even in Gray
* order, and costs more than this transient (design note 36). Code k starts
* at 1 + 4k ns and is read 0.2 ns before its hold ends, on the 0.1 ns grid
* of linearize.
let hold = 4n
let stair = vector(126)
let code = 1
while code lt 32
  let start = 1n + code * hold
  let stair[4 * code - 2] = start - 50p
  let stair[4 * code - 1] = code - 1
  let stair[4 * code] = start
  let stair[4 * code + 1] = code
  let code = code + 1
end
let stair[1] = 0
alter @vtrim[pwl] = stair
tran 0.1n 129n 0 0.5n
let vout = v(sump) - v(sumn)
linearize vout
let code = 0
while code lt 32
  let index = floor((1n + (code + 1) * hold - 0.2n) / 0.1n + 0.5)
  let output = vout[index]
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
