* currents  peak DC currents of the drawn blocks' nets, core on its node
.option method=gear reltol=1e-4
.param vin=0.3 weight=31 trim=16

* ----------------------------------------------------------------------------
* Supply, bias, preceding stage
* ----------------------------------------------------------------------------

vsupply  vdd   0     {vdd}
ibias    vcm   0     140u
vdiff    vdiff 0     {vin}
einp     inp   vcm   vdiff 0  0.5
einn     inn   vcm   vdiff 0 -0.5
rsourcep inp   vinp  50
rsourcen inn   vinn  50

* ----------------------------------------------------------------------------
* Code levels
* ----------------------------------------------------------------------------

.func bit(code, k) {floor((abs(code) + 0.5) / 2 ** k) - 2 * floor((abs(code) + 0.5) / 2 ** (k + 1))}
vw0  w0  0  {vdd * bit(weight, 0)}
vw1  w1  0  {vdd * bit(weight, 1)}
vw2  w2  0  {vdd * bit(weight, 2)}
vw3  w3  0  {vdd * bit(weight, 3)}
vw4  w4  0  {vdd * bit(weight, 4)}
vw5  w5  0  {weight < -0.5 ? vdd : 0}
vt0  t0  0  {vdd * bit(trim, 0)}
vt1  t1  0  {vdd * bit(trim, 1)}
vt2  t2  0  {vdd * bit(trim, 2)}
vt3  t3  0  {vdd * bit(trim, 3)}
vt4  t4  0  {vdd * bit(trim, 4)}
vth  th  0  {vdd}
vlow low 0  0

* ----------------------------------------------------------------------------
* Core blocks as in gustapweight_core, a 0 V source in each drawn net
* ----------------------------------------------------------------------------

xsign   w5 cs1s cs2s vdd 0                         sign_switch
vcs1    cs1s cs1 0
vcs2    cs2s cs2 0
xvi     vinp vinn cs1 cs2 sav sbv vcm vdd 0        vi_pair
vsa     sav sa 0
vsb     sbv sb 0
xarray  sa sb w0 w1 w2 w3 w4 oa ob vdd 0 dump      weight_array
voa     oa sumn 0
vob     ob sump 0
vdump   dump 0 0
xtrim   t0 t1 t2 t3 t4 th vcm sa sb vdd 0          trim_dac
xload   sump sumn loadvss                          sum_load
vload   loadvss 0 0
xcmp    sump sumn low low dec vdd 0                comparator
xmux    sump sumn low dec tp tn cmpout vdd 0       test_mux
rtp     tp  0  1meg
rtn     tn  0  1meg

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Every corner of the code and input space that sets a peak
* ----------------------------------------------------------------------------
* The trim codes 0 and 31 put the whole trim DAC current on one side.
foreach t 0 16 31
  foreach w 31 0 -31
    foreach v 0.3 0 -0.3
      alterparam trim = $t
      alterparam weight = $w
      alterparam vin = $v
      reset
      op
      let ia = abs(vsa#branch) * 1e6
      let ib = abs(vsb#branch) * 1e6
      let ics1 = abs(vcs1#branch) * 1e6
      let ics2 = abs(vcs2#branch) * 1e6
      let ioa = abs(voa#branch) * 1e6
      let iob = abs(vob#branch) * 1e6
      let idump = abs(vdump#branch) * 1e6
      let iload = abs(vload#branch) * 1e6
      echo "point $t $w $v $&ia $&ib $&ics1 $&ics2 $&ioa $&iob $&idump $&iload" >> currents_points.txt
    end
  end
end
.endc
.end
