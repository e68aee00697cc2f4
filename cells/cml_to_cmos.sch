v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=in_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=pd}
C {opin.sym} -150 90 0 0 {name=p4 lab=out}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -150 150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -150 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -150 210 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=f_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
T {input shifted one vbe so the tail stays under 1.32 V} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=f_n}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=RFp w=500n l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l9 lab=f_p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RFn w=500n l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=f_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=c_n}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=f_p}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=t}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
T {pair with a wide swing, about 0.8 V} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l17 lab=c_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l18 lab=f_n}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l19 lab=t}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=MT w=10u l=500n ng=2 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l21 lab=t}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RCp w=500n l=4.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 490.0 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 0.0 550.0 0 0 {name=l26 lab=c_p}
C {sg13g2_pr/rppd.sym} 220 520 0 0 {name=RCn w=500n l=4.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l28 lab=c_n}
C {sg13g2_pr/npn13G2.sym} 440 520 0 0 {name=QSp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l30 lab=c_p}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l31 lab=e_p}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l32 lab=gnd}
T {followers drive currents through rs, so no lv gate sees the vcc level} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 520 0 0 {name=QSn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l33 lab=vcc}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l34 lab=c_n}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l35 lab=e_n}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 520 0 0 {name=RSp w=500n l=6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l37 lab=e_p}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l38 lab=a_p}
T {about 3.2k, side currents near 0.1 and 0.3 mA} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=RSn w=500n l=6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l39 lab=e_n}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l40 lab=a_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=M1 w=2u l=260n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l41 lab=a_p}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l42 lab=a_p}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=M2 w=2u l=260n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l45 lab=a_n}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l46 lab=a_n}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 740 0 0 {name=M3 w=2u l=260n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l49 lab=x}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l50 lab=a_p}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l51 lab=gnd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=M4 w=2u l=260n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l53 lab=o}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l54 lab=a_n}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l56 lab=gnd}
T {o compares the two side currents} 400 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 740 0 0 {name=M5 w=4u l=260n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l58 lab=x}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l59 lab=x}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 740 0 0 {name=M6 w=4u l=260n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l62 lab=x}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l63 lab=o}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=MP1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l66 lab=o}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l67 lab=ob}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=MN1 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l69 lab=ob}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l70 lab=o}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPa w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l74 lab=ob}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l75 lab=n_2}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l76 lab=vdd}
T {nor drives the line itself, pd forces out low} -40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=MPb w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l77 lab=n_2}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l78 lab=pd}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l79 lab=out}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MNa w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l81 lab=out}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l82 lab=ob}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MNb w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l85 lab=out}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l86 lab=pd}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l88 lab=gnd}
C {capa.sym} 880 960 0 0 {name=Cw_f_p value=2f m=1}
C {lab_pin.sym} 880.0 930.0 0 0 {name=l89 lab=f_p}
C {lab_pin.sym} 880.0 990.0 0 0 {name=l90 lab=gnd}
C {capa.sym} 1100 960 0 0 {name=Cw_f_n value=2f m=1}
C {lab_pin.sym} 1100.0 930.0 0 0 {name=l91 lab=f_n}
C {lab_pin.sym} 1100.0 990.0 0 0 {name=l92 lab=gnd}
C {capa.sym} 1320 960 0 0 {name=Cw_c_p value=2f m=1}
C {lab_pin.sym} 1320.0 930.0 0 0 {name=l93 lab=c_p}
C {lab_pin.sym} 1320.0 990.0 0 0 {name=l94 lab=gnd}
C {capa.sym} 0 1180 0 0 {name=Cw_c_n value=2f m=1}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l95 lab=c_n}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l96 lab=gnd}
C {capa.sym} 220 1180 0 0 {name=Cw_e_p value=2f m=1}
C {lab_pin.sym} 220.0 1150.0 0 0 {name=l97 lab=e_p}
C {lab_pin.sym} 220.0 1210.0 0 0 {name=l98 lab=gnd}
C {capa.sym} 440 1180 0 0 {name=Cw_e_n value=2f m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l99 lab=e_n}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l100 lab=gnd}
C {capa.sym} 660 1180 0 0 {name=Cw_a_p value=1f m=1}
C {lab_pin.sym} 660.0 1150.0 0 0 {name=l101 lab=a_p}
C {lab_pin.sym} 660.0 1210.0 0 0 {name=l102 lab=gnd}
C {capa.sym} 880 1180 0 0 {name=Cw_a_n value=1f m=1}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l103 lab=a_n}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l104 lab=gnd}
C {capa.sym} 1100 1180 0 0 {name=Cw_x value=1f m=1}
C {lab_pin.sym} 1100.0 1150.0 0 0 {name=l105 lab=x}
C {lab_pin.sym} 1100.0 1210.0 0 0 {name=l106 lab=gnd}
C {capa.sym} 1320 1180 0 0 {name=Cw_o value=1f m=1}
C {lab_pin.sym} 1320.0 1150.0 0 0 {name=l107 lab=o}
C {lab_pin.sym} 1320.0 1210.0 0 0 {name=l108 lab=gnd}
C {capa.sym} 0 1400 0 0 {name=Cw_ob value=1f m=1}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l109 lab=ob}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l110 lab=gnd}
C {capa.sym} 220 1400 0 0 {name=Cw_t value=1f m=1}
C {lab_pin.sym} 220.0 1370.0 0 0 {name=l111 lab=t}
C {lab_pin.sym} 220.0 1430.0 0 0 {name=l112 lab=gnd}
