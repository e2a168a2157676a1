v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator  isolated PMOS-input dynamic comparator, SR latch} 0 -420 0 0 0.4 0.4 {}
T {D1 and D2 integrate from VSS while CLK is low, OUT2 falls when INP is above INN} 600 -320 0 0 0.25 0.25 {}
T {the gate capacitors hold INTP and INTN against the tail step, so switch mismatch stays out of the offset} 600 -290 0 0 0.25 0.25 {}
T {input isolation} 0 -10 0 0 0.35 0.35 {}
T {4u settles the gate node in a reset phase, about 4 fF open} 140 145 0 0 0.2 0.2 {}
T {same as MSWP} 790 145 0 0 0.2 0.2 {}
T {minimum, holds the gate at VSS while isolated} 1440 145 0 0 0.2 0.2 {}
T {same as MHP} 2090 145 0 0 0.2 0.2 {}
T {about 0.5 pF, keeps the tail kick off the switch} 2740 145 0 0 0.2 0.2 {}
T {same as MCP1} 140 345 0 0 0.2 0.2 {}
T {clock gate} 0 390 0 0 0.35 0.35 {}
T {static, near minimum} 140 545 0 0 0.2 0.2 {}
T {static, minimum} 790 545 0 0 0.2 0.2 {}
T {stacked, wide for the evaluate edge} 1440 545 0 0 0.2 0.2 {}
T {same as MGP1} 2090 545 0 0 0.2 0.2 {}
T {reset edge is not critical} 2740 545 0 0 0.2 0.2 {}
T {same as MGN1} 140 745 0 0 0.2 0.2 {}
T {reset edge is not critical} 790 745 0 0 0.2 0.2 {}
T {drives the tail and reset gates} 1440 745 0 0 0.2 0.2 {}
T {preamplifier} 0 790 0 0 0.35 0.35 {}
T {limits the pair current, speed against gm/Id} 140 945 0 0 0.2 0.2 {}
T {48 um2 for Vth, L 1.5u for length mismatch} 790 945 0 0 0.2 0.2 {}
T {same as M1} 1440 945 0 0 0.2 0.2 {}
T {dummy finger at the row end} 2090 945 0 0 0.2 0.2 {}
T {dummy finger at the row end} 2740 945 0 0 0.2 0.2 {}
T {long, its release edge sets offset} 140 1145 0 0 0.2 0.2 {}
T {same as MR1} 790 1145 0 0 0.2 0.2 {}
T {latch} 0 1190 0 0 0.35 0.35 {}
T {8 um2, offset divided by the preamplifier gain} 140 1345 0 0 0.2 0.2 {}
T {same as M7} 790 1345 0 0 0.2 0.2 {}
T {dummy finger at the row end} 1440 1345 0 0 0.2 0.2 {}
T {dummy finger at the row end} 2090 1345 0 0 0.2 0.2 {}
T {L 0.35u, matching against output load} 2740 1345 0 0 0.2 0.2 {}
T {same as M3} 140 1545 0 0 0.2 0.2 {}
T {small offset weight, short for speed} 790 1545 0 0 0.2 0.2 {}
T {same as M5} 1440 1545 0 0 0.2 0.2 {}
T {precharges OUT1 within a reset phase} 2090 1545 0 0 0.2 0.2 {}
T {same as MP1} 2740 1545 0 0 0.2 0.2 {}
T {clears X1, no memory between cycles} 140 1745 0 0 0.2 0.2 {}
T {same as MP3} 790 1745 0 0 0.2 0.2 {}
T {output inverters} 0 1790 0 0 0.35 0.35 {}
T {weak PMOS, trip below the losing side} 140 1945 0 0 0.2 0.2 {}
T {same load on both outputs} 790 1945 0 0 0.2 0.2 {}
T {same as MBP1} 1440 1945 0 0 0.2 0.2 {}
T {same as MBN1} 2090 1945 0 0 0.2 0.2 {}
T {SR latch} 0 1990 0 0 0.35 0.35 {}
T {stacked, twice the NMOS} 140 2145 0 0 0.2 0.2 {}
T {same as MLP1} 790 2145 0 0 0.2 0.2 {}
T {NOR latch, near minimum} 1440 2145 0 0 0.2 0.2 {}
T {same as MLN1} 2090 2145 0 0 0.2 0.2 {}
T {same as MLP1} 2740 2145 0 0 0.2 0.2 {}
T {same as MLP1} 140 2345 0 0 0.2 0.2 {}
T {same as MLN1} 790 2345 0 0 0.2 0.2 {}
T {same as MLN1} 1440 2345 0 0 0.2 0.2 {}
T {output driver} 0 2390 0 0 0.35 0.35 {}
T {drives the mux and logic input} 140 2545 0 0 0.2 0.2 {}
T {same as MOP} 790 2545 0 0 0.2 0.2 {}
T {wire estimates until drawn} 0 2590 0 0 0.35 0.35 {}
C {ipin.sym} 0 -320 0 1 {name=p1 lab=INP}
C {ipin.sym} 0 -290 0 1 {name=p2 lab=INN}
C {ipin.sym} 0 -260 0 1 {name=p3 lab=CLK}
C {ipin.sym} 0 -230 0 1 {name=p4 lab=EN}
C {opin.sym} 0 -200 0 0 {name=p5 lab=DOUT}
C {iopin.sym} 0 -170 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 -140 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MSWP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 70 0 1 {name=l1 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 180 100 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 130 0 1 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 100 0 0 {name=MSWN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 870 70 0 1 {name=l5 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 830 100 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 130 0 1 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 870 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1520 70 0 1 {name=l9 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 1480 100 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 100 0 0 {name=MHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2170 70 0 1 {name=l13 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 2130 100 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=MCP1 l=6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 2820 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 100 0 0 {name=l18 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 2820 70 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MCP2 l=6u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.28p ps=25.36u pd=12.76u}
C {lab_pin.sym} 220 330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 220 270 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 530 0 1 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 500 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 470 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 500 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 500 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 870 470 0 1 {name=l29 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 830 500 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 530 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 500 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MGP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 530 0 1 {name=l33 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1480 500 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1520 470 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 500 0 0 {name=MGP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2170 530 0 1 {name=l37 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 2130 500 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2170 470 0 1 {name=l39 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2170 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MGN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2820 470 0 1 {name=l41 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 2780 500 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2820 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MGN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 670 0 1 {name=l45 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 180 700 0 0 {name=l46 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 730 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 700 0 0 {name=MCP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 870 730 0 1 {name=l49 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 830 700 0 0 {name=l50 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 870 670 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 700 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1520 670 0 1 {name=l53 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 1480 700 0 0 {name=l54 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 1520 730 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 700 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 220 930 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 900 0 0 {name=l58 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 220 870 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 900 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 900 0 0 {name=M1 l=1.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 870 930 0 1 {name=l61 sig_type=std_logic lab=D1}
C {lab_pin.sym} 830 900 0 0 {name=l62 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 870 870 0 1 {name=l63 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 870 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=M2 l=1.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=8.48p ad=6.08p ps=50.12u pd=33.52u}
C {lab_pin.sym} 1520 930 0 1 {name=l65 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1480 900 0 0 {name=l66 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 1520 870 0 1 {name=l67 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1520 900 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 900 0 0 {name=MD1 l=1.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2170 930 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2130 900 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 870 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 900 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MD2 l=1.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2820 930 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 870 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 900 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 1070 0 1 {name=l77 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 1100 0 0 {name=l78 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 220 1130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1100 0 0 {name=MR2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 870 1070 0 1 {name=l81 sig_type=std_logic lab=D2}
C {lab_pin.sym} 830 1100 0 0 {name=l82 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 870 1130 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1100 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M7 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 220 1270 0 1 {name=l85 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 1300 0 0 {name=l86 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 1330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1300 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1300 0 0 {name=M8 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 870 1270 0 1 {name=l89 sig_type=std_logic lab=X2}
C {lab_pin.sym} 830 1300 0 0 {name=l90 sig_type=std_logic lab=D2}
C {lab_pin.sym} 870 1330 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1300 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MD3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 1270 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1300 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1330 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1300 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1300 0 0 {name=MD4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2170 1270 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2130 1300 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1330 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1300 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=M3 l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 1270 0 1 {name=l101 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2780 1300 0 0 {name=l102 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2820 1330 0 1 {name=l103 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2820 1300 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M4 l=0.35u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 1470 0 1 {name=l105 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 180 1500 0 0 {name=l106 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 220 1530 0 1 {name=l107 sig_type=std_logic lab=X2}
C {lab_pin.sym} 220 1500 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1500 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 870 1530 0 1 {name=l109 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 830 1500 0 0 {name=l110 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 870 1470 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1500 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1520 1530 0 1 {name=l113 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1480 1500 0 0 {name=l114 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1520 1470 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1500 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 1500 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2170 1530 0 1 {name=l117 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2130 1500 0 0 {name=l118 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 2170 1470 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2170 1500 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1530 0 1 {name=l121 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 2780 1500 0 0 {name=l122 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 2820 1470 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1500 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 1730 0 1 {name=l125 sig_type=std_logic lab=X1}
C {lab_pin.sym} 180 1700 0 0 {name=l126 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 220 1670 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1700 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1700 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 870 1730 0 1 {name=l129 sig_type=std_logic lab=X2}
C {lab_pin.sym} 830 1700 0 0 {name=l130 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 870 1670 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 1700 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=MBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 1930 0 1 {name=l133 sig_type=std_logic lab=SET}
C {lab_pin.sym} 180 1900 0 0 {name=l134 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 220 1870 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1900 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1900 0 0 {name=MBN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 870 1870 0 1 {name=l137 sig_type=std_logic lab=SET}
C {lab_pin.sym} 830 1900 0 0 {name=l138 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 870 1930 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 1900 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1930 0 1 {name=l141 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1480 1900 0 0 {name=l142 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1520 1870 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1900 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1900 0 0 {name=MBN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2170 1870 0 1 {name=l145 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2130 1900 0 0 {name=l146 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 2170 1930 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 1900 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2100 0 0 {name=MLP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 2130 0 1 {name=l149 sig_type=std_logic lab=LA}
C {lab_pin.sym} 180 2100 0 0 {name=l150 sig_type=std_logic lab=RST}
C {lab_pin.sym} 220 2070 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2100 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 2100 0 0 {name=MLP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 870 2130 0 1 {name=l153 sig_type=std_logic lab=QH}
C {lab_pin.sym} 830 2100 0 0 {name=l154 sig_type=std_logic lab=QL}
C {lab_pin.sym} 870 2070 0 1 {name=l155 sig_type=std_logic lab=LA}
C {lab_pin.sym} 870 2100 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MLN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 2070 0 1 {name=l157 sig_type=std_logic lab=QH}
C {lab_pin.sym} 1480 2100 0 0 {name=l158 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1520 2130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2100 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 2100 0 0 {name=MLN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 2170 2070 0 1 {name=l161 sig_type=std_logic lab=QH}
C {lab_pin.sym} 2130 2100 0 0 {name=l162 sig_type=std_logic lab=QL}
C {lab_pin.sym} 2170 2130 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2170 2100 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=MLP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 2130 0 1 {name=l165 sig_type=std_logic lab=LB}
C {lab_pin.sym} 2780 2100 0 0 {name=l166 sig_type=std_logic lab=SET}
C {lab_pin.sym} 2820 2070 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 2100 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=MLP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 2330 0 1 {name=l169 sig_type=std_logic lab=QL}
C {lab_pin.sym} 180 2300 0 0 {name=l170 sig_type=std_logic lab=QH}
C {lab_pin.sym} 220 2270 0 1 {name=l171 sig_type=std_logic lab=LB}
C {lab_pin.sym} 220 2300 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 2300 0 0 {name=MLN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 870 2270 0 1 {name=l173 sig_type=std_logic lab=QL}
C {lab_pin.sym} 830 2300 0 0 {name=l174 sig_type=std_logic lab=SET}
C {lab_pin.sym} 870 2330 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 2300 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2300 0 0 {name=MLN4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 1520 2270 0 1 {name=l177 sig_type=std_logic lab=QL}
C {lab_pin.sym} 1480 2300 0 0 {name=l178 sig_type=std_logic lab=QH}
C {lab_pin.sym} 1520 2330 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2300 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2500 0 0 {name=MOP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 220 2530 0 1 {name=l181 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 180 2500 0 0 {name=l182 sig_type=std_logic lab=QL}
C {lab_pin.sym} 220 2470 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2500 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 2500 0 0 {name=MON l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 870 2470 0 1 {name=l185 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 830 2500 0 0 {name=l186 sig_type=std_logic lab=QL}
C {lab_pin.sym} 870 2530 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 2500 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2700 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 2670 0 1 {name=l189 sig_type=std_logic lab=INP}
C {lab_pin.sym} 200 2730 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 2700 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=l191 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 2730 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 440 2700 0 0 {name=CIP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 2670 0 1 {name=l193 sig_type=std_logic lab=INTP}
C {lab_pin.sym} 440 2730 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 560 2700 0 0 {name=CIN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 560 2670 0 1 {name=l195 sig_type=std_logic lab=INTN}
C {lab_pin.sym} 560 2730 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 680 2700 0 0 {name=CD1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 680 2670 0 1 {name=l197 sig_type=std_logic lab=D1}
C {lab_pin.sym} 680 2730 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2700 0 0 {name=CD2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 2670 0 1 {name=l199 sig_type=std_logic lab=D2}
C {lab_pin.sym} 800 2730 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 920 2700 0 0 {name=CX1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 920 2670 0 1 {name=l201 sig_type=std_logic lab=X1}
C {lab_pin.sym} 920 2730 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 2700 0 0 {name=CX2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 2670 0 1 {name=l203 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1040 2730 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1160 2700 0 0 {name=CO1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1160 2670 0 1 {name=l205 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1160 2730 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 2700 0 0 {name=CO2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 2670 0 1 {name=l207 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1280 2730 0 1 {name=l208 sig_type=std_logic lab=VSS}
