* budget  source-node and summing-node capacitance and poles at code +31
.option method=gear reltol=1e-4

* The probes drive both sides in antiphase, as the core's own signal does,
* because the bit-4 units of both sides share one gate node behind a small
* driver and a single-ended probe lets that node follow, hiding part of the
* units' gate capacitance. Each side's admittance is then 2 / (va - vb).

* ----------------------------------------------------------------------------
* Core blocks wired as in gustapweight_core, differential probes
* ----------------------------------------------------------------------------

vsupply  vdd   0    {vdd}
ibias    vcm   0    140u
rsourcep vcm   vinp 50
rsourcen vcm   vinn 50
vlow     low   0    0
vhigh    high  0    {vdd}

xsign    low cs1 cs2 vdd 0                                 sign_switch
xvi      vinp vinn cs1 cs2 sa sb vcm vdd 0                 vi_pair
xarray   sa sb high high high high high sumn sump vdd 0 0  weight_array
xtrim    low low low low high low vcm sa sb vdd 0          trim_dac
xcmp     sump sumn low low dec vdd 0                       comparator
xmux     sump sumn low dec tp tn cmpout vdd 0              test_mux
xload    sump sumn 0                                       sum_load

.include $ROOT/netlist/gustapweight_core.spice
.include further_taps.spice

iprobesa  0    sa    dc 0 ac 1
iprobesb  sb   0     dc 0 ac 1
iprobeop  0    sump  dc 0 ac 0
iprobeon  sumn 0     dc 0 ac 0

.control
set num_threads=1
ac dec 1 1meg 1g
let zs = (v(sa) - v(sb)) / 2
let ys_low = 1 / zs[0]
let ys_high = 1 / zs[3]
let cs_ff = imag(ys_high) / (2 * pi * 1e9) * 1e15
let gs_ms = real(ys_low) * 1e3
let fs_ghz = gs_ms * 1e-3 / (2 * pi * cs_ff * 1e-15) * 1e-9
print cs_ff gs_ms fs_ghz
alter iprobesa acmag = 0
alter iprobesb acmag = 0
alter iprobeop acmag = 1
alter iprobeon acmag = 1
ac dec 1 1meg 1g
let zo = (v(sump) - v(sumn)) / 2
let yo_low = 1 / zo[0]
let yo_high = 1 / zo[3]
let csum_ff = imag(yo_high) / (2 * pi * 1e9) * 1e15
let gout_ms = real(yo_low) * 1e3
let fout_ghz = gout_ms * 1e-3 / (2 * pi * csum_ff * 1e-15) * 1e-9
print csum_ff gout_ms fout_ghz
.endc
.end
