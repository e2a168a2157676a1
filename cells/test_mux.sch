v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test_mux  summing-node test path and comparator pin} 0 -420 0 0 0.4 0.4 {}
T {In test mode SUMP and SUMN reach TP and TN through transmission gates, and CMP_OUT carries the decision.} 0 -370 0 0 0.2 0.2 {}
T {Outside test mode TP and TN are pulled to VSS and CMP_OUT is held low.} 0 -345 0 0 0.2 0.2 {}
T {enable buffers, minimum size} 200 -100 0 0 0.2 0.2 {}
T {pass gates: 6u, 3 ns into 10 pF, 4 fF off on SUMP with the shared diffusion there} 550 -100 0 0 0.2 0.2 {}
T {pin pull-downs outside test mode} 850 -100 0 0 0.2 0.2 {}
T {gate DEC with TEST_EN} 200 250 0 0 0.2 0.2 {}
T {taper of three for 10 pF on CMP_OUT, 0.5 ns edges} 550 250 0 0 0.2 0.2 {}
T {wire estimate on the summing nodes} 1100 -100 0 0 0.2 0.2 {}
C {ipin.sym} 0 -255 0 0 {name=p1 lab=SUMP}
C {ipin.sym} 0 -230 0 0 {name=p2 lab=SUMN}
C {ipin.sym} 0 -205 0 0 {name=p3 lab=TEST_EN}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=DEC}
C {opin.sym} 0 -155 0 1 {name=p5 lab=TP}
C {opin.sym} 0 -130 0 1 {name=p6 lab=TN}
C {opin.sym} 0 -105 0 1 {name=p7 lab=CMP_OUT}
C {iopin.sym} 0 -80 0 1 {name=p8 lab=VDD}
C {iopin.sym} 0 -55 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 -10 0 1 {name=l_MPE1_d lab=ENB}
C {lab_pin.sym} 180 -40 0 0 {name=l_MPE1_g lab=TEST_EN}
C {lab_pin.sym} 220 -70 0 1 {name=l_MPE1_s lab=VDD}
C {lab_pin.sym} 220 -40 0 1 {name=l_MPE1_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 50 0 1 {name=l_MNE1_d lab=ENB}
C {lab_pin.sym} 180 80 0 0 {name=l_MNE1_g lab=TEST_EN}
C {lab_pin.sym} 220 110 0 1 {name=l_MNE1_s lab=VSS}
C {lab_pin.sym} 220 80 0 1 {name=l_MNE1_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -40 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 370 -10 0 1 {name=l_MPE2_d lab=EN}
C {lab_pin.sym} 330 -40 0 0 {name=l_MPE2_g lab=ENB}
C {lab_pin.sym} 370 -70 0 1 {name=l_MPE2_s lab=VDD}
C {lab_pin.sym} 370 -40 0 1 {name=l_MPE2_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 80 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 370 50 0 1 {name=l_MNE2_d lab=EN}
C {lab_pin.sym} 330 80 0 0 {name=l_MNE2_g lab=ENB}
C {lab_pin.sym} 370 110 0 1 {name=l_MNE2_s lab=VSS}
C {lab_pin.sym} 370 80 0 1 {name=l_MNE2_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 80 0 0 {name=MNP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.14p ad=2.04p ps=6.76u pd=13.4u}
C {lab_pin.sym} 570 50 0 1 {name=l_MNP_d lab=TP}
C {lab_pin.sym} 530 80 0 0 {name=l_MNP_g lab=EN}
C {lab_pin.sym} 570 110 0 1 {name=l_MNP_s lab=SUMP}
C {lab_pin.sym} 570 80 0 1 {name=l_MNP_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -40 0 0 {name=MPP l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.14p ad=2.04p ps=6.76u pd=13.4u}
C {lab_pin.sym} 570 -10 0 1 {name=l_MPP_d lab=TP}
C {lab_pin.sym} 530 -40 0 0 {name=l_MPP_g lab=ENB}
C {lab_pin.sym} 570 -70 0 1 {name=l_MPP_s lab=SUMP}
C {lab_pin.sym} 570 -40 0 1 {name=l_MPP_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MNN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.14p ad=2.04p ps=6.76u pd=13.4u}
C {lab_pin.sym} 720 50 0 1 {name=l_MNN_d lab=TN}
C {lab_pin.sym} 680 80 0 0 {name=l_MNN_g lab=EN}
C {lab_pin.sym} 720 110 0 1 {name=l_MNN_s lab=SUMN}
C {lab_pin.sym} 720 80 0 1 {name=l_MNN_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=MPN l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.14p ad=2.04p ps=6.76u pd=13.4u}
C {lab_pin.sym} 720 -10 0 1 {name=l_MPN_d lab=TN}
C {lab_pin.sym} 680 -40 0 0 {name=l_MPN_g lab=ENB}
C {lab_pin.sym} 720 -70 0 1 {name=l_MPN_s lab=SUMN}
C {lab_pin.sym} 720 -40 0 1 {name=l_MPN_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 80 0 0 {name=MNPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 870 50 0 1 {name=l_MNPD1_d lab=TP}
C {lab_pin.sym} 830 80 0 0 {name=l_MNPD1_g lab=ENB}
C {lab_pin.sym} 870 110 0 1 {name=l_MNPD1_s lab=VSS}
C {lab_pin.sym} 870 80 0 1 {name=l_MNPD1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 80 0 0 {name=MNPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 50 0 1 {name=l_MNPD2_d lab=TN}
C {lab_pin.sym} 980 80 0 0 {name=l_MNPD2_g lab=ENB}
C {lab_pin.sym} 1020 110 0 1 {name=l_MNPD2_s lab=VSS}
C {lab_pin.sym} 1020 80 0 1 {name=l_MNPD2_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 350 0 1 {name=l_MPA1_d lab=NAND}
C {lab_pin.sym} 180 320 0 0 {name=l_MPA1_g lab=DEC}
C {lab_pin.sym} 220 290 0 1 {name=l_MPA1_s lab=VDD}
C {lab_pin.sym} 220 320 0 1 {name=l_MPA1_b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 320 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 370 350 0 1 {name=l_MPA2_d lab=NAND}
C {lab_pin.sym} 330 320 0 0 {name=l_MPA2_g lab=EN}
C {lab_pin.sym} 370 290 0 1 {name=l_MPA2_s lab=VDD}
C {lab_pin.sym} 370 320 0 1 {name=l_MPA2_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=MNA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 410 0 1 {name=l_MNA1_d lab=NAND}
C {lab_pin.sym} 180 440 0 0 {name=l_MNA1_g lab=DEC}
C {lab_pin.sym} 220 470 0 1 {name=l_MNA1_s lab=STACK}
C {lab_pin.sym} 220 440 0 1 {name=l_MNA1_b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 440 0 0 {name=MNA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 370 410 0 1 {name=l_MNA2_d lab=STACK}
C {lab_pin.sym} 330 440 0 0 {name=l_MNA2_g lab=EN}
C {lab_pin.sym} 370 470 0 1 {name=l_MNA2_s lab=VSS}
C {lab_pin.sym} 370 440 0 1 {name=l_MNA2_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 320 0 0 {name=MPB1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 570 350 0 1 {name=l_MPB1_d lab=DRIVE1}
C {lab_pin.sym} 530 320 0 0 {name=l_MPB1_g lab=NAND}
C {lab_pin.sym} 570 290 0 1 {name=l_MPB1_s lab=VDD}
C {lab_pin.sym} 570 320 0 1 {name=l_MPB1_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 440 0 0 {name=MNB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 570 410 0 1 {name=l_MNB1_d lab=DRIVE1}
C {lab_pin.sym} 530 440 0 0 {name=l_MNB1_g lab=NAND}
C {lab_pin.sym} 570 470 0 1 {name=l_MNB1_s lab=VSS}
C {lab_pin.sym} 570 440 0 1 {name=l_MNB1_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=MPB2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.4u pd=12.8u}
C {lab_pin.sym} 720 350 0 1 {name=l_MPB2_d lab=DRIVE2}
C {lab_pin.sym} 680 320 0 0 {name=l_MPB2_g lab=DRIVE1}
C {lab_pin.sym} 720 290 0 1 {name=l_MPB2_s lab=VDD}
C {lab_pin.sym} 720 320 0 1 {name=l_MPB2_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 440 0 0 {name=MNB2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.14p ps=13.4u pd=6.76u}
C {lab_pin.sym} 720 410 0 1 {name=l_MNB2_d lab=DRIVE2}
C {lab_pin.sym} 680 440 0 0 {name=l_MNB2_g lab=DRIVE1}
C {lab_pin.sym} 720 470 0 1 {name=l_MNB2_s lab=VSS}
C {lab_pin.sym} 720 440 0 1 {name=l_MNB2_b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 320 0 0 {name=MPB3 l=0.13u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=8.64p ad=6.84p ps=50.9u pd=38.3u}
C {lab_pin.sym} 870 350 0 1 {name=l_MPB3_d lab=CMP_OUT}
C {lab_pin.sym} 830 320 0 0 {name=l_MPB3_g lab=DRIVE2}
C {lab_pin.sym} 870 290 0 1 {name=l_MPB3_s lab=VDD}
C {lab_pin.sym} 870 320 0 1 {name=l_MPB3_b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 440 0 0 {name=MNB3 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=4.77p ad=3.42p ps=29.1u pd=19.5u}
C {lab_pin.sym} 870 410 0 1 {name=l_MNB3_d lab=CMP_OUT}
C {lab_pin.sym} 830 440 0 0 {name=l_MNB3_g lab=DRIVE2}
C {lab_pin.sym} 870 470 0 1 {name=l_MNB3_s lab=VSS}
C {lab_pin.sym} 870 440 0 1 {name=l_MNB3_b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l_cwp_t lab=SUMP}
C {lab_pin.sym} 1100 30 0 0 {name=l_cwp_b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l_cwn_t lab=SUMN}
C {lab_pin.sym} 1200 30 0 0 {name=l_cwn_b lab=VSS}
