v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sign_switch  source switches of the two V-I pairs} 0 -360 0 0 0.4 0.4 {}
T {SGN low powers the straight pair (CS1), SGN high the crossed pair (CS2).} 0 -310 0 0 0.22 0.22 {}
T {2 to 3 mA through 5 ohm:} 200 80 0 0 0.2 0.2 {}
T {at most 14 mV of headroom at the peak} 200 100 0 0 0.2 0.2 {}
T {matched to MS1} 400 80 0 0 0.2 0.2 {}
T {first inverter, drives MS2} 600 80 0 0 0.2 0.2 {}
T {drives 640 fF of switch gate in 0.4 ns} 800 80 0 0 0.2 0.2 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=SGN}
C {iopin.sym} 0 -210 0 1 {name=p2 lab=CS1}
C {iopin.sym} 0 -180 0 1 {name=p3 lab=CS2}
C {iopin.sym} 0 -150 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 -120 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MS1 l=0.13u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=518.8u pd=498.2u}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=CS1}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SGNBUF}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MS2 l=0.13u w=480u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=94.2p ad=91.2p ps=518.8u pd=498.2u}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=CS2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=SGNB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.1u pd=17.5u}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=SGNB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SGN}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.4u pd=8.76u}
C {lab_pin.sym} 620 120 0 1 {name=l13 lab=SGNB}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=SGN}
C {lab_pin.sym} 620 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.1u pd=17.5u}
C {lab_pin.sym} 820 30 0 1 {name=l17 lab=SGNBUF}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=SGNB}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.4u pd=8.76u}
C {lab_pin.sym} 820 120 0 1 {name=l21 lab=SGNBUF}
C {lab_pin.sym} 780 150 0 0 {name=l22 lab=SGNB}
C {lab_pin.sym} 820 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l24 lab=VSS}
