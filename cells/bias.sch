v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 30 0 0 {name=p2 lab=pd}
C {opin.sym} -150 60 0 0 {name=p3 lab=vbn}
C {iopin.sym} -150 90 0 0 {name=p4 lab=vcc}
C {iopin.sym} -150 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -150 150 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 w=5u l=500n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
T {half unit, 50 uA iref gives 100 uA a unit} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=R1 w=1000n l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l6 lab=vbn}
T {isolates the diode from the vbn line, about 3k} 180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=M2 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l7 lab=vbn}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l8 lab=pd}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l10 lab=gnd}
T {power down pulls every tail off} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=M3 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l11 lab=iref}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l12 lab=pd}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l14 lab=gnd}
T {takes iref while down} 620 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 300 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l16 lab=gnd}
T {vbn decoupling, about 0.6 pF} 840 345 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cw_vbn value=50f m=1}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l18 lab=gnd}
