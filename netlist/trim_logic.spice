* ============================================================================
* trim_logic.spice    trim_ctrl with its search co-simulated in Icarus
* ============================================================================

.subckt trim_logic CLK RST_N DEC TEST_EN W0 W1 W2 W3 W4 W5
+ WC0 WC1 WC2 WC3 WC4 WC5 T0 T1 T2 T3 T4 CMP_REQ TRIM_DONE VDD VSS

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* d_cosim takes the ports of trim_search in declaration order, each bus MSB
* first. The delay stands for clock-to-output of the synthesised flops. The
* image path must stay in lower case because ngspice lowers it.

asense [%vd(CLK VSS) %vd(RST_N VSS) %vd(DEC VSS) %vd(TEST_EN VSS)]
+      [clk_d rst_n_d dec_d test_en_d]
+      trim_logic_sense

.model trim_logic_sense adc_bridge
+ in_low     = {vdd/2}
+ in_high    = {vdd/2}
+ rise_delay = 10p
+ fall_delay = 10p

asearch [clk_d rst_n_d dec_d test_en_d]
+       [t4_d t3_d t2_d t1_d t0_d cmp_req_d trim_done_d]
+       trim_logic_search

.model trim_logic_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"] delay=100p

* The bridge only drives the buffer gates. The analog blocks see the
* kit's own buffers.

adrive [t4_d t3_d t2_d t1_d t0_d cmp_req_d trim_done_d]
+      [%vd(t4_g VSS) %vd(t3_g VSS) %vd(t2_g VSS) %vd(t1_g VSS) %vd(t0_g VSS)
+       %vd(cmp_req_g VSS) %vd(trim_done_g VSS)]
+      trim_logic_drive

.model trim_logic_drive dac_bridge
+ out_low   = 0
+ out_high  = {vdd}
+ out_undef = {vdd/2}
+ t_rise    = 50p
+ t_fall    = 50p

xbuf_t0        T0        t0_g        VDD VSS sg13g2_buf_2
xbuf_t1        T1        t1_g        VDD VSS sg13g2_buf_2
xbuf_t2        T2        t2_g        VDD VSS sg13g2_buf_2
xbuf_t3        T3        t3_g        VDD VSS sg13g2_buf_2
xbuf_t4        T4        t4_g        VDD VSS sg13g2_buf_2
xbuf_cmp_req   CMP_REQ   cmp_req_g   VDD VSS sg13g2_buf_2
xbuf_trim_done TRIM_DONE trim_done_g VDD VSS sg13g2_buf_2

* ----------------------------------------------------------------------------
* Weight override
* ----------------------------------------------------------------------------
* The combinational part of trim_ctrl stays out of the co-simulation, in the
* cells that Yosys maps it to: RST_N and (W or not TRIM_DONE) for the
* magnitude, RST_N and TRIM_DONE and W5 for the sign. d_cosim writes its
* outputs once for each group of input changes, and a second group in the
* same time step clears the first group's changes (design note 53), so pins
* passed through the image were lost.

xsel_n0  sel0 W0 TRIM_DONE VDD VSS            sg13g2_nand2b_1
xsel_n1  sel1 W1 TRIM_DONE VDD VSS            sg13g2_nand2b_1
xsel_n2  sel2 W2 TRIM_DONE VDD VSS            sg13g2_nand2b_1
xsel_n3  sel3 W3 TRIM_DONE VDD VSS            sg13g2_nand2b_1
xsel_n4  sel4 W4 TRIM_DONE VDD VSS            sg13g2_nand2b_1
xsel_a0  wc0_g RST_N sel0 VDD VSS             sg13g2_and2_1
xsel_a1  wc1_g RST_N sel1 VDD VSS             sg13g2_and2_1
xsel_a2  wc2_g RST_N sel2 VDD VSS             sg13g2_and2_1
xsel_a3  wc3_g RST_N sel3 VDD VSS             sg13g2_and2_1
xsel_a4  wc4_g RST_N sel4 VDD VSS             sg13g2_and2_1
xsel_a5  wc5_g RST_N TRIM_DONE W5 VDD VSS     sg13g2_and3_1

xbuf_wc0       WC0       wc0_g       VDD VSS sg13g2_buf_2
xbuf_wc1       WC1       wc1_g       VDD VSS sg13g2_buf_2
xbuf_wc2       WC2       wc2_g       VDD VSS sg13g2_buf_2
xbuf_wc3       WC3       wc3_g       VDD VSS sg13g2_buf_2
xbuf_wc4       WC4       wc4_g       VDD VSS sg13g2_buf_2
xbuf_wc5       WC5       wc5_g       VDD VSS sg13g2_buf_2

.ends trim_logic
