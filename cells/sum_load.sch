v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sum_load  rppd summing load, shared by the taps} 0 -300 0 0 0.4 0.4 {}
T {130 ohm a side: 195 mV full scale at ss_hot, f_out near 6 GHz with 200 fF} 0 -260 0 0 0.25 0.25 {}
T {wide body keeps the 2 mA peak well under the kit's current density} 0 -230 0 0 0.25 0.25 {}
T {dummies at both ends of the row} 0 -200 0 0 0.25 0.25 {}
T {wire estimate until drawn} 700 -200 0 0 0.25 0.25 {}
C {iopin.sym} 0 -120 0 1 {name=p1 lab=SUMP}
C {iopin.sym} 0 -90 0 1 {name=p2 lab=SUMN}
C {iopin.sym} 0 -60 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RD1 w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=RP w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 0 0 {name=l3 lab=SUMP}
C {lab_pin.sym} 250 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RN w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=SUMN}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/rppd.sym} 550 0 0 0 {name=RD2 w=4e-6 l=1.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 550 30 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CWP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=SUMP}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CWN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l11 lab=SUMN}
C {lab_pin.sym} 800 30 0 0 {name=l12 lab=VSS}
