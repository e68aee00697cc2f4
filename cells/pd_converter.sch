v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=in_n}
C {opin.sym} -150 60 0 0 {name=p3 lab=out_p}
C {opin.sym} -150 90 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -150 150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -150 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -150 210 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=gate_n}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=R1 w=500n l=95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l5 lab=trip}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l6 lab=gate_p}
T {with C1, 15 ns against runs of 31 bits} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=R2 w=500n l=95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l7 lab=trip}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l8 lab=gate_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=M1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l9 lab=trip}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l10 lab=trip}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M2 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l13 lab=trip}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l14 lab=trip}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l17 lab=trip}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 300 0 0 {name=M3 w=8u l=130n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l19 lab=out_n}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l20 lab=gate_p}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M4 w=4u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=760f ps=9.36u pd=4.76u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l24 lab=gate_p}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=M5 w=8u l=130n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l28 lab=gate_n}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=M6 w=4u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=760f ps=9.36u pd=4.76u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l31 lab=out_p}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l32 lab=gate_n}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l34 lab=gnd}
C {capa.sym} 660 520 0 0 {name=Cw_gate_p value=2f m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l35 lab=gate_p}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l36 lab=gnd}
C {capa.sym} 880 520 0 0 {name=Cw_gate_n value=2f m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l37 lab=gate_n}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l38 lab=gnd}
C {capa.sym} 1100 520 0 0 {name=Cw_trip value=5f m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l39 lab=trip}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l40 lab=gnd}
