* linearity  output at code +31 over -300 to +300 mV
.include core_harness.spice
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Saturation probes
* ----------------------------------------------------------------------------
* The extracted V-I pair renumbers its devices, so a probe unit of the same
* size is held at the terminal voltages of MA1 and MB1 by ideal sources and
* gives their Vsd and Vdsat. It carries its own current, not theirs.

ema_d  ma_d  0  xdut.sa   0  1
ema_s  ma_s  0  xdut.cs1  0  1
emb_d  mb_d  0  xdut.sb   0  1
xprobe_a ma_d vinp ma_s vdd sg13_lv_pmos w=11.76u l=0.24u ng=2
+        as=3.9984p ad=2.2344p ps=24.88u pd=12.52u
xprobe_b mb_d vinn ma_s vdd sg13_lv_pmos w=11.76u l=0.24u ng=2
+        as=3.9984p ad=2.2344p ps=24.88u pd=12.52u

.control
set num_threads=1
dc vdiff -0.3 0.3 0.01
let vout = v(sump) - v(sumn)
let sweep = v(vdiff)
let index = 0
while index lt length(vout)
  let volts = sweep[index]
  let output = vout[index]
  echo "point $&volts $&output" >> linearity_points.txt
  let index = index + 1
end

* saturation margin of the device carrying the peak current
* Each @ reference takes a let of its own, because ngspice drops an
* expression that holds two of them.
alter vdiff dc = -0.3
op
let ma_vsd = @n.xprobe_a.nsg13_lv_pmos[vds]
let ma_vdsat = @n.xprobe_a.nsg13_lv_pmos[vdss]
let ma_margin_v = ma_vsd - ma_vdsat
let sa_v = v(xdut.sa)
let switch_drop_mv = (v(vdd) - v(xdut.cs1)) * 1000
print ma_margin_v sa_v switch_drop_mv
alter vdiff dc = 0.3
op
let mb_vsd = @n.xprobe_b.nsg13_lv_pmos[vds]
let mb_vdsat = @n.xprobe_b.nsg13_lv_pmos[vdss]
let mb_margin_v = mb_vsd - mb_vdsat
let sb_v = v(xdut.sb)
print mb_margin_v sb_v
.endc
.end
