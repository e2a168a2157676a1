v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_pair  V-I converters, crossed pair and replica} 0 -420 0 0 0.4 0.4 {}
T {MA1/MB1 take the straight inputs and MA2/MB2 the crossed ones. The sign switch feeds CS1 or CS2,} 0 -370 0 0 0.22 0.22 {}
T {so the idle pair carries no current. Drains are common, so SA and SB see both pairs.} 0 -345 0 0 0.22 0.22 {}
T {700 uA at Vov 0.2 V, L 0.2 um against length mismatch} 200 80 0 0 0.2 0.2 {}
T {matched to MA1} 400 80 0 0 0.2 0.2 {}
T {crossed copy for negative weights} 600 80 0 0 0.2 0.2 {}
T {crossed copy for negative weights} 800 80 0 0 0.2 0.2 {}
T {1:5 replica at 140 uA sets VCM} 200 280 0 0 0.2 0.2 {}
T {1:5 copy of a source switch, always on} 400 280 0 0 0.2 0.2 {}
T {so VCM includes the switch drop} 400 300 0 0 0.2 0.2 {}
T {end dummies} 600 280 0 0 0.2 0.2 {}
T {wire estimates until drawn} 1000 80 0 0 0.2 0.2 {}
C {ipin.sym} 0 -280 0 0 {name=p1 lab=GA}
C {ipin.sym} 0 -250 0 0 {name=p2 lab=GB}
C {iopin.sym} 0 -220 0 1 {name=p3 lab=CS1}
C {iopin.sym} 0 -190 0 1 {name=p4 lab=CS2}
C {iopin.sym} 0 -160 0 1 {name=p5 lab=SA}
C {iopin.sym} 0 -130 0 1 {name=p6 lab=SB}
C {iopin.sym} 0 -100 0 1 {name=p7 lab=VCM}
C {iopin.sym} 0 -70 0 1 {name=p8 lab=VDD}
C {iopin.sym} 0 -40 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MA1 l=0.2u w=98u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=22.3p ad=18.6p ps=126u pd=101u}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=SA}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=CS1}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB1 l=0.2u w=98u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=22.3p ad=18.6p ps=126u pd=101u}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=SB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=CS1}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA2 l=0.2u w=98u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=22.3p ad=18.6p ps=126u pd=101u}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=SA}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=GB}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=CS2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MB2 l=0.2u w=98u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=22.3p ad=18.6p ps=126u pd=101u}
C {lab_pin.sym} 820 30 0 1 {name=l13 lab=SB}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=GA}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=CS2}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MREP l=0.2u w=19.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.66p ad=3.72p ps=40.6u pd=20.4u}
C {lab_pin.sym} 220 230 0 1 {name=l17 lab=VCM}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=VCM}
C {lab_pin.sym} 220 170 0 1 {name=l19 lab=CSR}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MSR l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=6.36p ad=4.56p ps=38.1u pd=25.5u}
C {lab_pin.sym} 420 230 0 1 {name=l21 lab=CSR}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 420 170 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MDUM1 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 620 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 620 170 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MDUM2 l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l33 lab=SA}
C {lab_pin.sym} 1000 30 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CWB model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l35 lab=SB}
C {lab_pin.sym} 1100 30 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWGA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 lab=GA}
C {lab_pin.sym} 1200 30 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CWGB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l39 lab=GB}
C {lab_pin.sym} 1300 30 0 0 {name=l40 lab=VSS}
