v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 0 0 0 {name=p1 lab=in_p}
C {iopin.sym} -150 30 0 0 {name=p2 lab=in_n}
C {iopin.sym} -150 60 0 0 {name=p3 lab=vcm}
C {iopin.sym} -150 90 0 0 {name=p4 lab=vcc}
C {iopin.sym} -150 120 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=8u l=1.27u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=vcm}
T {50 ohm, wide to keep the heads small} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=R2 w=8u l=1.27u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=vcm}
T {50 ohm} 180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=R3 w=1000n l=3.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l6 lab=vcm}
T {1k, vcm = 0.8 vcc} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=R4 w=1000n l=15u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l8 lab=gnd}
T {4k} 620 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 300 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l10 lab=gnd}
T {centre tap decoupling, 2.4 pF} 840 345 0 0 0.2 0.2 {}
