* devices  threshold and K' of sg13_lv PMOS and NMOS, square-law fit
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* W = 10 um, L = 0.2 um, source at the well, |Vds| = 0.6 V
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}
vpd      pd   0  {vdd - 0.6}
vpg      pg   0  0
xmp      pd pg vdd vdd sg13_lv_pmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
vnd      nd   0  0.6
vng      ng   0  0
xmn      nd ng 0 0 sg13_lv_nmos w=10u l=0.2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

.control
set num_threads=1
let supply = @vsupply[dc]
dc vpg 0 1.32 0.002
let id = i(vpd)
let vsg = supply - v(pg)
meas dc vsg_low find vsg when id=100u
meas dc vsg_high find vsg when id=400u
let pmos_vth_v = vsg_low - (vsg_high - vsg_low)
let pmos_kp_ua = 2 * ((sqrt(400u) - sqrt(100u)) / (vsg_high - vsg_low))^2 / 50 * 1e6
print pmos_vth_v pmos_kp_ua
dc vng 0 1.32 0.002
let idn = -i(vnd)
meas dc vgs_low find v(ng) when idn=100u
meas dc vgs_high find v(ng) when idn=400u
let nmos_vth_v = vgs_low - (vgs_high - vgs_low)
let nmos_kp_ua = 2 * ((sqrt(400u) - sqrt(100u)) / (vgs_high - vgs_low))^2 / 50 * 1e6
print nmos_vth_v nmos_kp_ua
.endc
.end
