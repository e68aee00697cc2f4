v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=i_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=i_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=q_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=q_n}
C {ipin.sym} -300 120 0 0 {name=p5 lab=quad0}
C {ipin.sym} -300 150 0 0 {name=p6 lab=quad1}
C {opin.sym} -150 180 0 0 {name=p7 lab=out_p}
C {opin.sym} -150 210 0 0 {name=p8 lab=out_n}
C {ipin.sym} -300 240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -150 270 0 0 {name=p10 lab=vcc}
C {iopin.sym} -150 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -150 330 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RL1 w=2u l=1.28u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=out_p}
T {200 ohm, 300 mV at 1.5 mA} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=RL2 w=2u l=1.28u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=Q0P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l6 lab=i_p}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l7 lab=e0}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l8 lab=gnd}
T {code 0 to 3 picks i, q, /i, /q} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 300 0 0 {name=Q0N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l10 lab=i_n}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l11 lab=e0}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=e0}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=c0}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
T {cascode keeps the switch off the 1.7 V emitter node} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MS0 w=20u l=130n ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l17 lab=c0}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l18 lab=s0}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l19 lab=src}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l20 lab=gnd}
C {capa.sym} 1320 300 0 0 {name=Cw_e0 value=2f m=1}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l21 lab=e0}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 300 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l24 lab=q_p}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l25 lab=e1}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l28 lab=q_n}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l29 lab=e1}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 520 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l31 lab=e1}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l32 lab=vcas}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l33 lab=c1}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=MS1 w=20u l=130n ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l35 lab=c1}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l36 lab=s1}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l37 lab=src}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l38 lab=gnd}
C {capa.sym} 660 520 0 0 {name=Cw_e1 value=2f m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l39 lab=e1}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 520 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l41 lab=out_p}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l42 lab=i_p}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l43 lab=e2}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 520 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l46 lab=i_n}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l47 lab=e2}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 520 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l49 lab=e2}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l50 lab=vcas}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l51 lab=c2}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=MS2 w=20u l=130n ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l53 lab=c2}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l54 lab=s2}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l55 lab=src}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l56 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_e2 value=2f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l57 lab=e2}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l58 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 740 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l59 lab=out_p}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l60 lab=q_p}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l61 lab=e3}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 740 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l63 lab=out_n}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l64 lab=q_n}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l65 lab=e3}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 740 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l67 lab=e3}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l68 lab=vcas}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l69 lab=c3}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l70 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=MS3 w=20u l=130n ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l71 lab=c3}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l72 lab=s3}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l73 lab=src}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l74 lab=gnd}
C {capa.sym} 1100 740 0 0 {name=Cw_e3 value=2f m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l75 lab=e3}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=MT w=10u l=500n ng=2 m=15 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l77 lab=src}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/rppd.sym} 1540 740 0 0 {name=RB1 w=1000n l=46u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 710.0 0 0 {name=l81 lab=vcc}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l82 lab=vcas}
T {about 12k, 100 uA} 1500 785 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RB2 w=1000n l=21u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 930.0 0 0 {name=l83 lab=vcas}
C {lab_pin.sym} 0.0 990.0 0 0 {name=l84 lab=vd}
T {sets the switch drains near 0.4 V} -40 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 960 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l85 lab=vd}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l86 lab=vd}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 960 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 930.0 0 0 {name=l89 lab=vcas}
C {lab_pin.sym} 440.0 990.0 0 0 {name=l90 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=MI0P w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l91 lab=quad0_n}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l92 lab=quad0}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MI0N w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l95 lab=quad0_n}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l96 lab=quad0}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MI1P w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l99 lab=quad1_n}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l100 lab=quad1}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MI1N w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l103 lab=quad1_n}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l104 lab=quad1}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 0 {name=MN0A w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l107 lab=n0}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l108 lab=quad1}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MN0B w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l111 lab=s0}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l112 lab=quad0}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l113 lab=n0}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1180 0 0 {name=MN0C w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l115 lab=s0}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l116 lab=quad1}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l117 lab=gnd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l118 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1180 0 0 {name=MN0D w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l119 lab=s0}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l120 lab=quad0}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l122 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1180 0 0 {name=MN1A w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l123 lab=n1}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l124 lab=quad1}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1180 0 0 {name=MN1B w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l127 lab=s1}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l128 lab=quad0_n}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l129 lab=n1}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MN1C w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l131 lab=s1}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l132 lab=quad1}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l134 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=MN1D w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l135 lab=s1}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l136 lab=quad0_n}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1180 0 0 {name=MN2A w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l139 lab=n2}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l140 lab=quad1_n}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MN2B w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l143 lab=s2}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l144 lab=quad0}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MN2C w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l147 lab=s2}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l148 lab=quad1_n}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l149 lab=gnd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MN2D w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l151 lab=s2}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l152 lab=quad0}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l153 lab=gnd}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=MN3A w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l155 lab=n3}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l156 lab=quad1_n}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=MN3B w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l159 lab=s3}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l160 lab=quad0_n}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l161 lab=n3}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MN3C w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l163 lab=s3}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l164 lab=quad1_n}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l165 lab=gnd}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l166 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=MN3D w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l167 lab=s3}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l168 lab=quad0_n}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l169 lab=gnd}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l170 lab=gnd}
C {capa.sym} 1540 1400 0 0 {name=Cw_out_p value=3f m=1}
C {lab_pin.sym} 1540.0 1370.0 0 0 {name=l171 lab=out_p}
C {lab_pin.sym} 1540.0 1430.0 0 0 {name=l172 lab=gnd}
C {capa.sym} 0 1620 0 0 {name=Cw_out_n value=3f m=1}
C {lab_pin.sym} 0.0 1590.0 0 0 {name=l173 lab=out_n}
C {lab_pin.sym} 0.0 1650.0 0 0 {name=l174 lab=gnd}
C {capa.sym} 220 1620 0 0 {name=Cw_src value=3f m=1}
C {lab_pin.sym} 220.0 1590.0 0 0 {name=l175 lab=src}
C {lab_pin.sym} 220.0 1650.0 0 0 {name=l176 lab=gnd}
C {capa.sym} 440 1620 0 0 {name=Cw_vcas value=5f m=1}
C {lab_pin.sym} 440.0 1590.0 0 0 {name=l177 lab=vcas}
C {lab_pin.sym} 440.0 1650.0 0 0 {name=l178 lab=gnd}
