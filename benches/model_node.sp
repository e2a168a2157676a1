* model_node  summing-node capacitance of one tap on its own node
* ============================================================================
* model_node.sp    summing-node admittance without further taps
* ============================================================================
* The blocks are wired as in the budget deck, without the three further
* taps, which is the load of the noise bench. The probe is differential,
* as in the budget deck.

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

iprobeop  0     sump  dc 0 ac 1
iprobeon  sumn  0     dc 0 ac 1

.control
set num_threads=1
ac dec 1 1meg 1g
let zo = (v(sump) - v(sumn)) / 2
let yo_high = 1 / zo[3]
let csum_ff = imag(yo_high) / (2 * pi * 1e9) * 1e15
print csum_ff
.endc
.end
