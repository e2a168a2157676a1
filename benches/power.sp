* power  supply power after the trim, code +31, zero input, clock running
.include whole_harness.spice
.option method=gear reltol=1e-4
.save v(vdd) i(vsupply)

vdiff   vdiffs  0  0
vw0     w0s     0  {vdd}
vw1     w1s     0  {vdd}
vw2     w2s     0  {vdd}
vw3     w3s     0  {vdd}
vw4     w4s     0  {vdd}
vw5     w5s     0  0
vrst    rsts    0  pwl(0 0 10n 0 10.05n {vdd})
vclk    clks    0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vtesten testens 0  0

.control
set num_threads=1
tran 0.25n 330n
let supply_power = -v(vdd) * i(vsupply)
meas tran total_w avg supply_power from=130n to=330n
let total_mw = total_w * 1000
print total_mw
.endc
.end
