v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sum_load  rppd summing load, shared by the taps} 0 -420 0 0 0.4 0.4 {}
T {12 um by 4.9 um a side, about eight times the first cut's area, so the sides
match to about 0.27 % sigma instead of 0.84 %} 0 -380 0 0 0.25 0.25 {}
T {load_l sets full scale against the output pole: 4.9 um gives about 112 ohm at tt
and near 224 mV full scale at ss_hot with IA near 960 uA} 0 -340 0 0 0.25 0.25 {}
T {each side is two 6 um segments in parallel, drawn D P N N P D about one centre} 0 -290 0 0 0.25 0.25 {}
T {dummies are segments too, at both ends of the row and tied to VSS} 0 -265 0 0 0.25 0.25 {}
T {wide body keeps the 2 mA peak well under the kit's current density} 0 -240 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 700 -420 0 0 {name=SIZES only_toplevel=false value=".param load_w=12e-6 load_l=4.9e-6 segment_w=\{load_w/2\}"}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=SUMP}
C {iopin.sym} 0 -90 0 1 {name=p2 lab=SUMN}
C {iopin.sym} 0 -60 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RD1 w=\{segment_w\} l=\{load_l\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=RP1 w=\{segment_w\} l=\{load_l\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=SUMP}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN1 w=\{segment_w\} l=\{load_l\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=SUMN}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/rppd.sym} 550 0 0 0 {name=RN2 w=\{segment_w\} l=\{load_l\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -30 0 0 {name=l7 lab=SUMN}
C {lab_pin.sym} 550 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RP2 w=\{segment_w\} l=\{load_l\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=SUMP}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/rppd.sym} 850 0 0 0 {name=RD2 w=\{segment_w\} l=\{load_l\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 850 30 0 0 {name=l12 lab=VSS}
