* weight_array  weight INL of each side with ideal currents into SA and SB
.option method=gear reltol=1e-4
.save i(voa) i(vob) v(code)

* ----------------------------------------------------------------------------
* Array with its sources and its outputs held
* ----------------------------------------------------------------------------
* Each side takes the zero-input current of one V-I device. The outputs are
* held at 40 mV, the middle of the 0 to 78 mV that 700 uA gives on one tap's
* 112 ohm load, so the output and dump units see nearly one Vds.

xarray  sa sb d0 d1 d2 d3 d4 oa ob vdd 0 0  weight_array
vsupply vdd  0    {vdd}
isa     vdd  sa   700u
isb     vdd  sb   700u
voa     oa   0    0.04
vob     ob   0    0.04

* ----------------------------------------------------------------------------
* Code bits through a buffer's 200 ohm
* ----------------------------------------------------------------------------

vcode   code 0    0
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
dc vcode 0 31 1

* end-point INL of each side's output current, in LSB of that side
let codes = v(code)
let last = length(codes) - 1
let points = length(codes)

let current = i(voa)
let lsb = abs(current[last] - current[0]) / 31
let inl_a_lsb = vecmax(abs(current - current[0] - (current[last] - current[0]) * codes / 31)) / lsb
let fullscale_a_ua = 1e6 * abs(current[last] - current[0])
let unit_a_0 = abs(current[1] - current[0]) / lsb - 1
let unit_a_1 = abs(current[2] - current[0]) / (2 * lsb) - 1
let unit_a_2 = abs(current[4] - current[0]) / (4 * lsb) - 1
let unit_a_3 = abs(current[8] - current[0]) / (8 * lsb) - 1
let unit_a_4 = abs(current[16] - current[0]) / (16 * lsb) - 1

let current = i(vob)
let lsb = abs(current[last] - current[0]) / 31
let inl_b_lsb = vecmax(abs(current - current[0] - (current[last] - current[0]) * codes / 31)) / lsb
let fullscale_b_ua = 1e6 * abs(current[last] - current[0])
let unit_b_0 = abs(current[1] - current[0]) / lsb - 1
let unit_b_1 = abs(current[2] - current[0]) / (2 * lsb) - 1
let unit_b_2 = abs(current[4] - current[0]) / (4 * lsb) - 1
let unit_b_3 = abs(current[8] - current[0]) / (8 * lsb) - 1
let unit_b_4 = abs(current[16] - current[0]) / (16 * lsb) - 1

let inl_max_lsb = max(inl_a_lsb, inl_b_lsb)
print points inl_a_lsb inl_b_lsb fullscale_a_ua fullscale_b_ua inl_max_lsb

* each bit's error against the end-point LSB, for the model's draws
print unit_a_0 unit_a_1 unit_a_2 unit_a_3 unit_a_4
print unit_b_0 unit_b_1 unit_b_2 unit_b_3 unit_b_4
.endc
.end
