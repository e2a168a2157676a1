* model_array  output share of each side's current for every code
* ============================================================================
* model_array.sp    unit weights of array sides A and B
* ============================================================================

* ----------------------------------------------------------------------------
* Array fed with a stepped side current, outputs held at a swept level
* ----------------------------------------------------------------------------
* The output units sit at the summing-node level and the dump units at
* VSS, so the shares move with the node and, through the source level,
* with the side current. The steps span both at code +31 from -300 to
* +300 mV. The node levels reach 0.75 V, above the high node of four taps
* whose sum of abs(w) is 62.

xarray    sa sb d0 d1 d2 d3 d4 oa ob vdd 0 0  weight_array
vsupply   vdd    0      {vdd}
isa       vdd    sa     0.85m
isb       vdd    sb     0.85m
vnode     node   0      0.1
voa       oa     node   0
vob       ob     node   0

* ----------------------------------------------------------------------------
* Code bits through a buffer's 200 ohm
* ----------------------------------------------------------------------------

vcode     code   0      0
.func bit(code, k) {floor((code + 0.5) / 2 ** k) - 2 * floor((code + 0.5) / 2 ** (k + 1))}
bd0  d0s  0  v = {vdd} * bit(v(code), 0)
bd1  d1s  0  v = {vdd} * bit(v(code), 1)
bd2  d2s  0  v = {vdd} * bit(v(code), 2)
bd3  d3s  0  v = {vdd} * bit(v(code), 3)
bd4  d4s  0  v = {vdd} * bit(v(code), 4)
rd0  d0s  d0  200
rd1  d1s  d1  200
rd2  d2s  d2  200
rd3  d3s  d3  200
rd4  d4s  d4  200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach side 0.1e-3 0.4e-3 0.9e-3 1.6e-3 2.4e-3 3.2e-3
  alter isa dc = $side
  alter isb dc = $side
  dc vcode 0 31 1 vnode 0 0.75 0.15
  let current = 0 * v(node) + $side
  let level = v(node)
  let output_a = i(voa)
  let output_b = i(vob)
  wrdata model_array.txt current level output_a output_b
  set appendwrite
end
unset appendwrite
.endc
.end
