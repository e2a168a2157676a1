* ============================================================================
* core_harness.spice    core on its summing node, with its surroundings
* ============================================================================
* Static benches alter the level sources from .control.

.include core_supply.spice

* ----------------------------------------------------------------------------
* Preceding stage
* ----------------------------------------------------------------------------
* A current of cm_offset / 50 ohm across each source resistor puts the input
* common mode cm_offset above VCM. A series source would do the same, but
* its extra node moved the last printed digits of every figure at 0 V.

vdiff     vdiff 0     dc {vin} ac 1
einp      inp   vcm   vdiff 0  0.5
einn      inn   vcm   vdiff 0 -0.5
rsourcep  inp   vinp  50
rsourcen  inn   vinn  50
icmp      inp   vinp  {cm_offset / 50}
icmn      inn   vinn  {cm_offset / 50}

* ----------------------------------------------------------------------------
* Code levels through a buffer's 200 ohm
* ----------------------------------------------------------------------------
* The weight and the trim code are each one source, vweight (-31 to +31) and
* vtrim (0 to 31), and the bits follow them as logic levels, so a code sweep
* is one analysis with one mismatch draw. vtrim also carries a PWL that a
* deck can replace, because its dc sweep fails to converge at every step.
* With vgray at 1 the weight magnitude bits are the Gray code of abs(vweight),
* so a sweep of vweight changes one bit a step and each point starts close
* to the last; a deck that sets it reads the code back from the bit levels.

vweight  weight  0  {weight}
vgray    gray    0  0
vtrim    trim    0  dc {trim} pwl(0 {trim} 1 {trim})
.func bit(code, k) {floor((abs(code) + 0.5) / 2 ** k) - 2 * floor((abs(code) + 0.5) / 2 ** (k + 1))}
.func wbit(code, k, gray) {gray > 0.5 ? abs(bit(code, k) - bit(code, k + 1)) : bit(code, k)}
bw0  w0s  0  v = {vdd} * wbit(v(weight), 0, v(gray))
bw1  w1s  0  v = {vdd} * wbit(v(weight), 1, v(gray))
bw2  w2s  0  v = {vdd} * wbit(v(weight), 2, v(gray))
bw3  w3s  0  v = {vdd} * wbit(v(weight), 3, v(gray))
bw4  w4s  0  v = {vdd} * wbit(v(weight), 4, v(gray))
bw5  w5s  0  v = {vdd} * (v(weight) < -0.5 ? 1 : 0)
bt0  t0s  0  v = {vdd} * bit(v(trim), 0)
bt1  t1s  0  v = {vdd} * bit(v(trim), 1)
bt2  t2s  0  v = {vdd} * bit(v(trim), 2)
bt3  t3s  0  v = {vdd} * bit(v(trim), 3)
bt4  t4s  0  v = {vdd} * bit(v(trim), 4)
vth  ths  0  {th*vdd}
rw0  w0s  w0  200
rw1  w1s  w1  200
rw2  w2s  w2  200
rw3  w3s  w3  200
rw4  w4s  w4  200
rw5  w5s  w5  200
rt0  t0s  t0  200
rt1  t1s  t1  200
rt2  t2s  t2  200
rt3  t3s  t3  200
rt4  t4s  t4  200
rth  ths  th  200

.include core_node.spice
