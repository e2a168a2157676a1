* four_tap  four taps of equal polarity at +300 mV on one summing node
.include core_harness.spice
.param vin=0.3 weight=0
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Further taps, driven
* ----------------------------------------------------------------------------
* Each further core has its own bias and sees the same input as the tap of
* the harness, at the code on its WEIGHT node. Trim code 16 with TH low, as
* in the harness.

.subckt driven_tap VDIFF WEIGHT SUMP SUMN VDD VSS
ibias     vcm   0     140u
einp      inp   vcm   VDIFF 0  0.5
einn      inn   vcm   VDIFF 0 -0.5
rsourcep  inp   vinp  50
rsourcen  inn   vinn  50
bw0  w0  0  v = {vdd} * bit(v(WEIGHT), 0)
bw1  w1  0  v = {vdd} * bit(v(WEIGHT), 1)
bw2  w2  0  v = {vdd} * bit(v(WEIGHT), 2)
bw3  w3  0  v = {vdd} * bit(v(WEIGHT), 3)
bw4  w4  0  v = {vdd} * bit(v(WEIGHT), 4)
bw5  w5  0  v = {vdd} * (v(WEIGHT) < -0.5 ? 1 : 0)
xcore vinp vinn vcm w0 w1 w2 w3 w4 w5 VSS VSS VSS VSS VDD VSS
+     SUMP SUMN VDD VSS gustapweight_core
.ends driven_tap

vweight2  weight2  0  0
vweight3  weight3  0  0
vweight4  weight4  0  0
xtap2  vdiff weight2 sump sumn vdd 0 driven_tap
xtap3  vdiff weight3 sump sumn vdd 0 driven_tap
xtap4  vdiff weight4 sump sumn vdd 0 driven_tap

* The extracted array renumbers its devices, so a probe unit of the same
* size is held at the terminals of the MSB output unit of side B (source
* SB, drain SUMP, gate pulled to VSS by its driver) and gives its Vsd and
* Vdsat. It carries its own current, not the unit's.
eunit_s  unit_s  0  xdut.sb  0  1
eunit_d  unit_d  0  sump     0  1
xprobe   unit_d 0 unit_s vdd sg13_lv_pmos w=2.6u l=0.15u ng=2
+        as=0.884p ad=0.494p ps=6.56u pd=3.36u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Code sets
* ----------------------------------------------------------------------------
* The first eight sets hold the harness tap alone, the further taps at code 0
* dumping all of their current. Without mismatch the four cores are equal,
* so these give the sum of the taps alone for every later set. The output
* unit at the MSB of side B carries the peak current into SUMP, so its
* saturation margin is the one that bounds the sum of abs(w).

compose first  values 0 12 14 15 16 23 27 31 31 31 31 31 31 16 14 16 31 31
compose second values 0  0  0  0  0  0  0  0 15 16 23 27 31 16 14 16 31 31
compose third  values 0  0  0  0  0  0  0  0  0  0  0  0  0 15 14 16 31 31
compose fourth values 0  0  0  0  0  0  0  0  0  0  0  0  0  0 12 14  0 31
let index = 0
while index lt length(first)
  alter vweight  dc = first[index]
  alter vweight2 dc = second[index]
  alter vweight3 dc = third[index]
  alter vweight4 dc = fourth[index]
  op
  let output = v(sump) - v(sumn)
  let high_node = v(sump)
  let unit_vsd = @n.xprobe.nsg13_lv_pmos[vds]
  let unit_vdsat = @n.xprobe.nsg13_lv_pmos[vdss]
  let code1 = first[index]
  let code2 = second[index]
  let code3 = third[index]
  let code4 = fourth[index]
  echo "point $&code1 $&code2 $&code3 $&code4 $&output $&high_node $&unit_vsd $&unit_vdsat" >> four_tap_points.txt
  let index = index + 1
end
.endc
.end
