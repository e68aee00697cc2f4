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
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
T {half unit, takes the 50 uA iref} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=R1 w=1000n l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l6 lab=ref}
T {gate isolation, about 3k} 180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=M2 w=5u l=500n ng=1 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l8 lab=ref}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l10 lab=gnd}
T {x10, 500 uA} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 300 0 0 {name=M3 w=10u l=500n ng=2 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=M4 w=10u l=500n ng=2 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=vbn}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l16 lab=vbp}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l18 lab=vdd}
T {x4 of the diode, 2 mA into the vbn diode} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M5 w=10u l=500n ng=2 m=20 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l21 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l22 lab=gnd}
T {twenty units at 100 uA each, so vbn drives the 30 pF of tail gates at about 50 ohm and settles in under 10 ns} 1060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=M6 w=16u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.44p ad=5.44p ps=32.68u pd=32.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l24 lab=pd}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l26 lab=gnd}
T {power down pulls every tail off} 1280 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M7 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l28 lab=pd}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l30 lab=gnd}
T {and stops the mirror} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 0.0 550.0 0 0 {name=l32 lab=gnd}
T {vbn decoupling, about 0.6 pF} -40 565 0 0 0.2 0.2 {}
C {capa.sym} 220 520 0 0 {name=Cw_vbn value=50f m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l34 lab=gnd}
C {capa.sym} 440 520 0 0 {name=Cw_vbp value=5f m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l36 lab=gnd}
