* four_tap_trim  four taps trimming in turn on one node through one Icarus image
.include $ROOT/netlist/gustapweight_core.spice
.include $ROOT/netlist/gustapweight_node.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-3

* ----------------------------------------------------------------------------
* One tap behind its logic
* ----------------------------------------------------------------------------
* Each tap has its own bias and an input-referred offset given in LSB at
* code +31, which is what its trim must remove. The kit's buffers drive the
* core from the bridged outputs of its controller. Unlike trim_logic, the
* weight override runs inside the image (design note 53), which holds here
* because every pin changes after the clock has stopped, all bits at once.

.subckt buffered_tap VDIFF WC5 WC4 WC3 WC2 WC1 WC0 T4 T3 T2 T1 T0 REQ DONE
+ SUMP SUMN CMP_REQ TRIM_DONE VDD VSS offset_lsb=0
ibias     vcm   0     140u
binp      inp   vcm   v = 0.5 * v(VDIFF) + {offset_lsb * 0.3 / 31 / 2}
binn      inn   vcm   v = -0.5 * v(VDIFF) - {offset_lsb * 0.3 / 31 / 2}
rsourcep  inp   vinp  50
rsourcen  inn   vinn  50
xbuf_wc0  wc0       WC0       VDD VSS sg13g2_buf_2
xbuf_wc1  wc1       WC1       VDD VSS sg13g2_buf_2
xbuf_wc2  wc2       WC2       VDD VSS sg13g2_buf_2
xbuf_wc3  wc3       WC3       VDD VSS sg13g2_buf_2
xbuf_wc4  wc4       WC4       VDD VSS sg13g2_buf_2
xbuf_wc5  wc5       WC5       VDD VSS sg13g2_buf_2
xbuf_t0   t0        T0        VDD VSS sg13g2_buf_2
xbuf_t1   t1        T1        VDD VSS sg13g2_buf_2
xbuf_t2   t2        T2        VDD VSS sg13g2_buf_2
xbuf_t3   t3        T3        VDD VSS sg13g2_buf_2
xbuf_t4   t4        T4        VDD VSS sg13g2_buf_2
xbuf_req  CMP_REQ   REQ       VDD VSS sg13g2_buf_2
xbuf_done TRIM_DONE DONE      VDD VSS sg13g2_buf_2
xcore     vinp vinn vcm wc0 wc1 wc2 wc3 wc4 wc5 t0 t1 t2 t3 t4 TRIM_DONE
+         SUMP SUMN VDD VSS gustapweight_core
.ends buffered_tap

* ----------------------------------------------------------------------------
* Four controllers in one image
* ----------------------------------------------------------------------------
* d_cosim takes the ports of trim_ctrl4 in declaration order, each bus MSB
* first, so tap 4 comes first in every bus.

asense [
+ %vd(clk 0) %vd(rst4 0) %vd(rst3 0) %vd(rst2 0) %vd(rst1 0) %vd(dec 0)
+ %vd(test_en 0) %vd(w4_5 0) %vd(w4_4 0) %vd(w4_3 0) %vd(w4_2 0) %vd(w4_1 0)
+ %vd(w4_0 0) %vd(w3_5 0) %vd(w3_4 0) %vd(w3_3 0) %vd(w3_2 0) %vd(w3_1 0)
+ %vd(w3_0 0) %vd(w2_5 0) %vd(w2_4 0) %vd(w2_3 0) %vd(w2_2 0) %vd(w2_1 0)
+ %vd(w2_0 0) %vd(w1_5 0) %vd(w1_4 0) %vd(w1_3 0) %vd(w1_2 0) %vd(w1_1 0)
+ %vd(w1_0 0)
+ ] [
+ clk_d rst4_d rst3_d rst2_d rst1_d dec_d test_en_d w4_5_d
+ w4_4_d w4_3_d w4_2_d w4_1_d w4_0_d w3_5_d w3_4_d w3_3_d
+ w3_2_d w3_1_d w3_0_d w2_5_d w2_4_d w2_3_d w2_2_d w2_1_d
+ w2_0_d w1_5_d w1_4_d w1_3_d w1_2_d w1_1_d w1_0_d
+ ] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

alogic [
+ clk_d rst4_d rst3_d rst2_d rst1_d dec_d test_en_d w4_5_d
+ w4_4_d w4_3_d w4_2_d w4_1_d w4_0_d w3_5_d w3_4_d w3_3_d
+ w3_2_d w3_1_d w3_0_d w2_5_d w2_4_d w2_3_d w2_2_d w2_1_d
+ w2_0_d w1_5_d w1_4_d w1_3_d w1_2_d w1_1_d w1_0_d
+ ] [
+ wc4_5_d wc4_4_d wc4_3_d wc4_2_d wc4_1_d wc4_0_d wc3_5_d wc3_4_d
+ wc3_3_d wc3_2_d wc3_1_d wc3_0_d wc2_5_d wc2_4_d wc2_3_d wc2_2_d
+ wc2_1_d wc2_0_d wc1_5_d wc1_4_d wc1_3_d wc1_2_d wc1_1_d wc1_0_d
+ t4_4_d t4_3_d t4_2_d t4_1_d t4_0_d t3_4_d t3_3_d t3_2_d
+ t3_1_d t3_0_d t2_4_d t2_3_d t2_2_d t2_1_d t2_0_d t1_4_d
+ t1_3_d t1_2_d t1_1_d t1_0_d req4_d req3_d req2_d req1_d
+ done4_d done3_d done2_d done1_d
+ ] controllers
.model controllers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl4.vvp"] delay=100p

adrive [
+ wc4_5_d wc4_4_d wc4_3_d wc4_2_d wc4_1_d wc4_0_d wc3_5_d wc3_4_d
+ wc3_3_d wc3_2_d wc3_1_d wc3_0_d wc2_5_d wc2_4_d wc2_3_d wc2_2_d
+ wc2_1_d wc2_0_d wc1_5_d wc1_4_d wc1_3_d wc1_2_d wc1_1_d wc1_0_d
+ t4_4_d t4_3_d t4_2_d t4_1_d t4_0_d t3_4_d t3_3_d t3_2_d
+ t3_1_d t3_0_d t2_4_d t2_3_d t2_2_d t2_1_d t2_0_d t1_4_d
+ t1_3_d t1_2_d t1_1_d t1_0_d req4_d req3_d req2_d req1_d
+ done4_d done3_d done2_d done1_d
+ ] [
+ %vd(wc4_5_g 0) %vd(wc4_4_g 0) %vd(wc4_3_g 0) %vd(wc4_2_g 0) %vd(wc4_1_g 0)
+ %vd(wc4_0_g 0) %vd(wc3_5_g 0) %vd(wc3_4_g 0) %vd(wc3_3_g 0) %vd(wc3_2_g 0)
+ %vd(wc3_1_g 0) %vd(wc3_0_g 0) %vd(wc2_5_g 0) %vd(wc2_4_g 0) %vd(wc2_3_g 0)
+ %vd(wc2_2_g 0) %vd(wc2_1_g 0) %vd(wc2_0_g 0) %vd(wc1_5_g 0) %vd(wc1_4_g 0)
+ %vd(wc1_3_g 0) %vd(wc1_2_g 0) %vd(wc1_1_g 0) %vd(wc1_0_g 0) %vd(t4_4_g 0)
+ %vd(t4_3_g 0) %vd(t4_2_g 0) %vd(t4_1_g 0) %vd(t4_0_g 0) %vd(t3_4_g 0)
+ %vd(t3_3_g 0) %vd(t3_2_g 0) %vd(t3_1_g 0) %vd(t3_0_g 0) %vd(t2_4_g 0)
+ %vd(t2_3_g 0) %vd(t2_2_g 0) %vd(t2_1_g 0) %vd(t2_0_g 0) %vd(t1_4_g 0)
+ %vd(t1_3_g 0) %vd(t1_2_g 0) %vd(t1_1_g 0) %vd(t1_0_g 0) %vd(req4_g 0)
+ %vd(req3_g 0) %vd(req2_g 0) %vd(req1_g 0) %vd(done4_g 0) %vd(done3_g 0)
+ %vd(done2_g 0) %vd(done1_g 0)
+ ] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* ----------------------------------------------------------------------------
* Taps and node
* ----------------------------------------------------------------------------
* Tap 1 is the node's own tap. Taps 2 to 4 reach CMP_REQ_IN through one OR
* gate, as the datasheet wires further taps.

xtap1 vdiff wc1_5_g wc1_4_g wc1_3_g wc1_2_g wc1_1_g wc1_0_g t1_4_g t1_3_g t1_2_g t1_1_g t1_0_g
+     req1_g done1_g sump sumn req1 done1 vdd 0 buffered_tap offset_lsb=1.4
xtap2 vdiff wc2_5_g wc2_4_g wc2_3_g wc2_2_g wc2_1_g wc2_0_g t2_4_g t2_3_g t2_2_g t2_1_g t2_0_g
+     req2_g done2_g sump sumn req2 done2 vdd 0 buffered_tap offset_lsb=-0.8
xtap3 vdiff wc3_5_g wc3_4_g wc3_3_g wc3_2_g wc3_1_g wc3_0_g t3_4_g t3_3_g t3_2_g t3_1_g t3_0_g
+     req3_g done3_g sump sumn req3 done3 vdd 0 buffered_tap offset_lsb=0
xtap4 vdiff wc4_5_g wc4_4_g wc4_3_g wc4_2_g wc4_1_g wc4_0_g t4_4_g t4_3_g t4_2_g t4_1_g t4_0_g
+     req4_g done4_g sump sumn req4 done4 vdd 0 buffered_tap offset_lsb=0.6
xor   req_in req2 req3 req4 vdd 0 sg13g2_or3_1
xnode sump sumn clk req1 req_in test_en dec tp tn cmpout vdd 0 gustapweight_node

vsupply vdd     0  {vdd}
vtesten test_en 0  0
rtp     tp      0  1meg
ctp     tp      0  10p
rtn     tn      0  1meg
ctn     tn      0  10p
rcmp    cmpout  0  1meg
ccmp    cmpout  0  10p

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Tap k leaves reset at 10 + 130 (k - 1) ns, while the taps before it hold
* W = 0 out of reset and the taps after it stay in reset. The clock stops
* after the last search. Each tap then reads +31 and -31 at zero input for
* 15 ns, and tap 1 reads +31 at +300 mV for the LSB.

vclk  clk  0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n 53)
vrst1 rst1 0  pwl(0 0 10n 0 10.05n {vdd})
vrst2 rst2 0  pwl(0 0 140n 0 140.05n {vdd})
vrst3 rst3 0  pwl(0 0 270n 0 270.05n {vdd})
vrst4 rst4 0  pwl(0 0 400n 0 400.05n {vdd})
vdiff vdiff 0 pwl(0 0 650n 0 650.05n 0.3)
vw1_0 w1_0 0 pwl(0 0 530n 0 530.05n {vdd} 545n {vdd} 545.05n 0 590n 0 590.05n {vdd} 605n {vdd} 605.05n 0 650n 0 650.05n {vdd} 665n {vdd} 665.05n 0)
vw1_1 w1_1 0 pwl(0 0 530n 0 530.05n {vdd} 545n {vdd} 545.05n 0 590n 0 590.05n {vdd} 605n {vdd} 605.05n 0 650n 0 650.05n {vdd} 665n {vdd} 665.05n 0)
vw1_2 w1_2 0 pwl(0 0 530n 0 530.05n {vdd} 545n {vdd} 545.05n 0 590n 0 590.05n {vdd} 605n {vdd} 605.05n 0 650n 0 650.05n {vdd} 665n {vdd} 665.05n 0)
vw1_3 w1_3 0 pwl(0 0 530n 0 530.05n {vdd} 545n {vdd} 545.05n 0 590n 0 590.05n {vdd} 605n {vdd} 605.05n 0 650n 0 650.05n {vdd} 665n {vdd} 665.05n 0)
vw1_4 w1_4 0 pwl(0 0 530n 0 530.05n {vdd} 545n {vdd} 545.05n 0 590n 0 590.05n {vdd} 605n {vdd} 605.05n 0 650n 0 650.05n {vdd} 665n {vdd} 665.05n 0)
vw1_5 w1_5 0 pwl(0 0 590n 0 590.05n {vdd} 605n {vdd} 605.05n 0)
vw2_0 w2_0 0 pwl(0 0 545n 0 545.05n {vdd} 560n {vdd} 560.05n 0 605n 0 605.05n {vdd} 620n {vdd} 620.05n 0)
vw2_1 w2_1 0 pwl(0 0 545n 0 545.05n {vdd} 560n {vdd} 560.05n 0 605n 0 605.05n {vdd} 620n {vdd} 620.05n 0)
vw2_2 w2_2 0 pwl(0 0 545n 0 545.05n {vdd} 560n {vdd} 560.05n 0 605n 0 605.05n {vdd} 620n {vdd} 620.05n 0)
vw2_3 w2_3 0 pwl(0 0 545n 0 545.05n {vdd} 560n {vdd} 560.05n 0 605n 0 605.05n {vdd} 620n {vdd} 620.05n 0)
vw2_4 w2_4 0 pwl(0 0 545n 0 545.05n {vdd} 560n {vdd} 560.05n 0 605n 0 605.05n {vdd} 620n {vdd} 620.05n 0)
vw2_5 w2_5 0 pwl(0 0 605n 0 605.05n {vdd} 620n {vdd} 620.05n 0)
vw3_0 w3_0 0 pwl(0 0 560n 0 560.05n {vdd} 575n {vdd} 575.05n 0 620n 0 620.05n {vdd} 635n {vdd} 635.05n 0)
vw3_1 w3_1 0 pwl(0 0 560n 0 560.05n {vdd} 575n {vdd} 575.05n 0 620n 0 620.05n {vdd} 635n {vdd} 635.05n 0)
vw3_2 w3_2 0 pwl(0 0 560n 0 560.05n {vdd} 575n {vdd} 575.05n 0 620n 0 620.05n {vdd} 635n {vdd} 635.05n 0)
vw3_3 w3_3 0 pwl(0 0 560n 0 560.05n {vdd} 575n {vdd} 575.05n 0 620n 0 620.05n {vdd} 635n {vdd} 635.05n 0)
vw3_4 w3_4 0 pwl(0 0 560n 0 560.05n {vdd} 575n {vdd} 575.05n 0 620n 0 620.05n {vdd} 635n {vdd} 635.05n 0)
vw3_5 w3_5 0 pwl(0 0 620n 0 620.05n {vdd} 635n {vdd} 635.05n 0)
vw4_0 w4_0 0 pwl(0 0 575n 0 575.05n {vdd} 590n {vdd} 590.05n 0 635n 0 635.05n {vdd} 650n {vdd} 650.05n 0)
vw4_1 w4_1 0 pwl(0 0 575n 0 575.05n {vdd} 590n {vdd} 590.05n 0 635n 0 635.05n {vdd} 650n {vdd} 650.05n 0)
vw4_2 w4_2 0 pwl(0 0 575n 0 575.05n {vdd} 590n {vdd} 590.05n 0 635n 0 635.05n {vdd} 650n {vdd} 650.05n 0)
vw4_3 w4_3 0 pwl(0 0 575n 0 575.05n {vdd} 590n {vdd} 590.05n 0 635n 0 635.05n {vdd} 650n {vdd} 650.05n 0)
vw4_4 w4_4 0 pwl(0 0 575n 0 575.05n {vdd} 590n {vdd} 590.05n 0 635n 0 635.05n {vdd} 650n {vdd} 650.05n 0)
vw4_5 w4_5 0 pwl(0 0 635n 0 635.05n {vdd} 650n {vdd} 650.05n 0)

.control
set num_threads=1
save v(sump) v(sumn) v(done1) v(done2) v(done3) v(done4)
+ v(t1_0_g) v(t1_1_g) v(t1_2_g) v(t1_3_g) v(t1_4_g) v(t2_0_g) v(t2_1_g) v(t2_2_g) v(t2_3_g) v(t2_4_g)
+ v(t3_0_g) v(t3_1_g) v(t3_2_g) v(t3_3_g) v(t3_4_g) v(t4_0_g) v(t4_1_g) v(t4_2_g) v(t4_3_g) v(t4_4_g)
tran 0.25n 665n
let vout = v(sump) - v(sumn)
let done1 = v(done1)
let done2 = v(done2)
let done3 = v(done3)
let done4 = v(done4)
let trim1 = v(t1_0_g) + 2 * v(t1_1_g) + 4 * v(t1_2_g) + 8 * v(t1_3_g) + 16 * v(t1_4_g)
let trim2 = v(t2_0_g) + 2 * v(t2_1_g) + 4 * v(t2_2_g) + 8 * v(t2_3_g) + 16 * v(t2_4_g)
let trim3 = v(t3_0_g) + 2 * v(t3_1_g) + 4 * v(t3_2_g) + 8 * v(t3_3_g) + 16 * v(t3_4_g)
let trim4 = v(t4_0_g) + 2 * v(t4_1_g) + 4 * v(t4_2_g) + 8 * v(t4_3_g) + 16 * v(t4_4_g)
set wr_singlescale
set wr_vecnames
wrdata four_tap_trim_wave.txt vout done1 done2 done3 done4 trim1 trim2 trim3 trim4
.endc
.end
