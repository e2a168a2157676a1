* model_trim  trim DAC currents and the current noise into SA and SB
* ============================================================================
* model_trim.sp    trim currents and source current noise
* ============================================================================
* vsource, the source-node level at zero input, comes from the model script.
* ngspice 45 runs no .noise under KLU, so this deck keeps Sparse 1.3.

.option sparse

* ----------------------------------------------------------------------------
* V-I pair and trim DAC on their held source nodes
* ----------------------------------------------------------------------------

vsupply   vdd    0      {vdd}
ibias     vcm    0      140u
vdiff     vdiff  0      0  ac 1
einp      inp    vcm    vdiff 0  0.5
einn      inn    vcm    vdiff 0 -0.5
rsourcep  inp    vinp   50
rsourcen  inn    vinn   50
vsign     sgn    0      0
vswon     swon   0      1
bswitch   vsw    0      v = {vdd} * v(swon)

* The sign switch has a supply of its own, so that the V-I pair can be
* switched off while the replica still sets VCM for the trim sources.
xsign     sgn cs1 cs2 vsw 0                        sign_switch
xvi       vinp vinn cs1 cs2 sa sb vcm vdd 0        vi_pair
xtrim     t0 t1 t2 t3 t4 th vcm sa sb vdd 0        trim_dac

vhold     hold   0      {vsource}
vsa       sa     hold   0
vsb       sb     hold   0

* IA and IB copied onto nodes at 1 V per A, for .noise
hia       nia    0      vsa 1
hib       nib    0      vsb 1

* ----------------------------------------------------------------------------
* Trim code bits through a buffer's 200 ohm
* ----------------------------------------------------------------------------
* Each bit follows a selector at 0 or 1, so that a code can be altered.

vc0  c0  0  0
vc1  c1  0  0
vc2  c2  0  0
vc3  c3  0  0
vc4  c4  0  1
bt0  t0s 0  v = {vdd} * v(c0)
bt1  t1s 0  v = {vdd} * v(c1)
bt2  t2s 0  v = {vdd} * v(c2)
bt3  t3s 0  v = {vdd} * v(c3)
bt4  t4s 0  v = {vdd} * v(c4)
vth  ths 0  0
rt0  t0s t0  200
rt1  t1s t1  200
rt2  t2s t2  200
rt3  t3s t3  200
rt4  t4s t4  200
rth  ths th  200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* side currents with the V-I pair off, codes 16, 17 and 15
alter vswon dc = 0
op
let trim_a = i(vsa)
let trim_b = i(vsb)
echo "trim 16 $&trim_a $&trim_b" > model_trim.txt
alter vc0 dc = 1
op
let trim_a = i(vsa)
let trim_b = i(vsb)
echo "trim 17 $&trim_a $&trim_b" >> model_trim.txt
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
alter vc4 dc = 0
op
let trim_a = i(vsa)
let trim_b = i(vsb)
echo "trim 15 $&trim_a $&trim_b" >> model_trim.txt

* current noise of IB - IA at zero input and code 10000
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 1
alter vswon dc = 1
noise v(nib, nia) vdiff dec 20 1meg 10g
setplot previous
let density = onoise_spectrum
wrdata model_noise_sources.txt density
.endc
.end
