* vi_pair  drain-current mismatch of MA1 and MB1 at equal gates
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Replica bias, source switches and held source nodes
* ----------------------------------------------------------------------------
* The switches copy the sign switch, so CS1 sits where it does in the core.
* SA and SB are held at 0.65 V, as in the trim DAC block bench.

vsupply  vdd  0    {vdd}
ibias    vcm  0    140u
xsw1     cs1  0    vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48 m=1
+        as=94.2p ad=91.2p ps=518.8u pd=498.2u
xsw2     cs2  vdd  vdd vdd sg13_lv_pmos w=480u l=0.13u ng=48 m=1
+        as=94.2p ad=91.2p ps=518.8u pd=498.2u
vsa      sa   0    0.65
vsb      sb   0    0.65

xvi      vcm vcm cs1 cs2 sa sb vcm vdd 0  vi_pair

.control
set num_threads=1
op
let ia_ua = 1e6 * i(vsa)
let ib_ua = 1e6 * i(vsb)
let mismatch_pct = 200 * (ia_ua - ib_ua) / (ia_ua + ib_ua)
print ia_ua ib_ua mismatch_pct
.endc
.end
