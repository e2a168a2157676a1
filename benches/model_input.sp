* model_input  V-I transconductance against frequency behind 50 ohm
* ============================================================================
* model_input.sp    input pole of the V-I pair
* ============================================================================
* vsource, the source-node level at zero input, comes from the model script.
* SA and SB are held, so the roll-off of IA - IB is the input pole alone.

vsupply   vdd    0      {vdd}
ibias     vcm    0      140u
vdiff     vdiff  0      0  ac 1
einp      inp    vcm    vdiff 0  0.5
einn      inn    vcm    vdiff 0 -0.5
rsourcep  inp    vinp   50
rsourcen  inn    vinn   50
vsign     sgn    0      0

xsign     sgn cs1 cs2 vdd 0                        sign_switch
xvi       vinp vinn cs1 cs2 sa sb vcm vdd 0        vi_pair

vhold     hold   0      {vsource}
vsa       sa     hold   0
vsb       sb     hold   0

.control
set num_threads=1
ac dec 40 10meg 100g
let gm = abs(i(vsa) - i(vsb))
let gm_ratio = gm / gm[0]
meas ac finput when gm_ratio = 0.7071068 fall = 1
let finput_ghz = finput / 1e9
print finput_ghz
.endc
.end
