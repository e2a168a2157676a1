* model_vi  IA and IB against input, source nodes held, both signs
* ============================================================================
* model_vi.sp    V-I table of the straight and crossed pairs
* ============================================================================

* ----------------------------------------------------------------------------
* Replica bias, sign switch, preceding stage
* ----------------------------------------------------------------------------

vsupply   vdd    0      {vdd}
ibias     vcm    0      140u
vdiff     vdiff  0      0
einp      inp    vcm    vdiff 0  0.5
einn      inn    vcm    vdiff 0 -0.5
rsourcep  inp    vinp   50
rsourcen  inn    vinn   50
vselect   select 0      0
bsign     sgns   0      v = {vdd} * v(select)
rsign     sgns   sgn    200

xsign     sgn cs1 cs2 vdd 0                        sign_switch
xvi       vinp vinn cs1 cs2 sa sb vcm vdd 0        vi_pair

* ----------------------------------------------------------------------------
* Source nodes held at one swept level
* ----------------------------------------------------------------------------
* The held level is swept over the range that the array gives SA and SB,
* so that the model can follow each device's drain as its current moves.

vhold     hold   0      0.65
vsa       sa     hold   0
vsb       sb     hold   0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* table, straight pair, then crossed pair
dc vdiff -0.3 0.3 0.01 vhold 0.4 0.9 0.05
let ia = i(vsa)
let ib = i(vsb)
let level = v(hold)
wrdata model_vi_straight.txt level ia ib
alter vselect dc = 1
dc vdiff -0.3 0.3 0.01 vhold 0.4 0.9 0.05
let ia = i(vsa)
let ib = i(vsb)
let level = v(hold)
wrdata model_vi_crossed.txt level ia ib
.endc
.end
