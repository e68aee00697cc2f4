v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -150 30 0 0 {name=p2 lab=vcc}
C {iopin.sym} -150 60 0 0 {name=p3 lab=gnd}
C {sg13g2_pr/diodevdd_2kv.sym} 0 300 0 0 {name=D1 model=diodevdd_2kv spiceprefix=X m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=pad}
C {lab_pin.sym} -30.0 300.0 0 0 {name=l3 lab=gnd}
T {esd to vcc, about 25 fF at 0.5 V reverse} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 220 300 0 0 {name=D2 model=diodevss_2kv spiceprefix=X m=1}
C {lab_pin.sym} 190.0 300.0 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l5 lab=pad}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l6 lab=gnd}
T {esd to gnd, about 22 fF at 2 V reverse} 180 345 0 0 0.2 0.2 {}
C {capa.sym} 440 300 0 0 {name=Cw_pad value=153f m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l7 lab=pad}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l8 lab=gnd}
T {cw_pad stands for the pad metal because the kit's bondpad model is empty} 0 560 0 0 0.2 0.2 {}
T {153 fF brings pad plus esd to 200 fF at the input common mode} 0 590 0 0 0.2 0.2 {}
