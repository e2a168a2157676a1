* ============================================================================
* trim_logic.spice    trim_ctrl co-simulated in Icarus
* ============================================================================

.subckt trim_logic CLK RST_N DEC TEST_EN W0 W1 W2 W3 W4 W5
+ WC0 WC1 WC2 WC3 WC4 WC5 T0 T1 T2 T3 T4 CMP_REQ TRIM_DONE VDD VSS

* ----------------------------------------------------------------------------
* Input sensing
* ----------------------------------------------------------------------------
* d_cosim takes the ports of trim_ctrl in declaration order, each bus MSB
* first.

asense [%vd(CLK VSS) %vd(RST_N VSS) %vd(DEC VSS) %vd(TEST_EN VSS)
+       %vd(W5 VSS)  %vd(W4 VSS)    %vd(W3 VSS)  %vd(W2 VSS)
+       %vd(W1 VSS)  %vd(W0 VSS)]
+      [clk_d rst_n_d dec_d test_en_d w5_d w4_d w3_d w2_d w1_d w0_d]
+      trim_logic_sense

.model trim_logic_sense adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 10p
+ fall_delay = 10p

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The delay stands for clock-to-output of the synthesised flops. The image
* path must stay in lower case because ngspice lowers it.

alogic [clk_d rst_n_d dec_d test_en_d w5_d w4_d w3_d w2_d w1_d w0_d]
+      [wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d t4_d t3_d t2_d t1_d t0_d
+       cmp_req_d trim_done_d]
+      trim_logic_rtl

.model trim_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_ctrl.vvp"] delay=100p

* ----------------------------------------------------------------------------
* Output drive
* ----------------------------------------------------------------------------
* The bridge only drives the buffer gates. The analog blocks see the
* kit's own buffers.

adrive [wc5_d wc4_d wc3_d wc2_d wc1_d wc0_d t4_d t3_d t2_d t1_d t0_d
+       cmp_req_d trim_done_d]
+      [%vd(wc5_g VSS) %vd(wc4_g VSS) %vd(wc3_g VSS) %vd(wc2_g VSS)
+       %vd(wc1_g VSS) %vd(wc0_g VSS) %vd(t4_g VSS)  %vd(t3_g VSS)
+       %vd(t2_g VSS)  %vd(t1_g VSS)  %vd(t0_g VSS)  %vd(cmp_req_g VSS)
+       %vd(trim_done_g VSS)]
+      trim_logic_drive

.model trim_logic_drive dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {vdd/2}
+ t_rise    = 50p
+ t_fall    = 50p

xbuf_wc0       WC0       wc0_g       VDD VSS sg13g2_buf_2
xbuf_wc1       WC1       wc1_g       VDD VSS sg13g2_buf_2
xbuf_wc2       WC2       wc2_g       VDD VSS sg13g2_buf_2
xbuf_wc3       WC3       wc3_g       VDD VSS sg13g2_buf_2
xbuf_wc4       WC4       wc4_g       VDD VSS sg13g2_buf_2
xbuf_wc5       WC5       wc5_g       VDD VSS sg13g2_buf_2
xbuf_t0        T0        t0_g        VDD VSS sg13g2_buf_2
xbuf_t1        T1        t1_g        VDD VSS sg13g2_buf_2
xbuf_t2        T2        t2_g        VDD VSS sg13g2_buf_2
xbuf_t3        T3        t3_g        VDD VSS sg13g2_buf_2
xbuf_t4        T4        t4_g        VDD VSS sg13g2_buf_2
xbuf_cmp_req   CMP_REQ   cmp_req_g   VDD VSS sg13g2_buf_2
xbuf_trim_done TRIM_DONE trim_done_g VDD VSS sg13g2_buf_2

.ends trim_logic
