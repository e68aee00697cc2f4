v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 0 0 0 {name=p1 lab=p}
C {iopin.sym} -150 30 0 0 {name=p2 lab=n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=preset}
C {iopin.sym} -150 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -150 120 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1000n l=21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=zero_p}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C1 model=cap_cmim w=66.8u l=66.8u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=zero_p}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 300 0 0 {name=C2 model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l5 lab=p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l6 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=R2 w=1000n l=21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l7 lab=n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l8 lab=zero_n}
C {sg13g2_pr/cap_cmim.sym} 880 300 0 0 {name=C3 model=cap_cmim w=66.8u l=66.8u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l9 lab=zero_n}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C4 model=cap_cmim w=10.6u l=10.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l11 lab=n}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=M1 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l13 lab=preset_n}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l17 lab=preset_n}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l21 lab=top}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l22 lab=preset_n}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l24 lab=vdd}
T {divider draws current only during preset} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 520 0 0 {name=R3 w=1000n l=40u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l25 lab=top}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l26 lab=mid}
C {sg13g2_pr/rppd.sym} 440 520 0 0 {name=R4 w=1000n l=40u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l28 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=M4 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l29 lab=bottom}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=M5 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l33 lab=p}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l34 lab=preset}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=M6 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l37 lab=p}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l38 lab=preset_n}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l39 lab=mid}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=M7 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l41 lab=n}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l42 lab=preset}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 520 0 0 {name=M8 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l45 lab=n}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l46 lab=preset_n}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l47 lab=mid}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l48 lab=vdd}
C {capa.sym} 0 740 0 0 {name=Cw_zero_p value=3f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l49 lab=zero_p}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l50 lab=gnd}
C {capa.sym} 220 740 0 0 {name=Cw_zero_n value=3f m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l51 lab=zero_n}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l52 lab=gnd}
C {capa.sym} 440 740 0 0 {name=Cw_mid value=2f m=1}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l54 lab=gnd}
