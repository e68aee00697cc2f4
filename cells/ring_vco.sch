v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ctl_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=ctl_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=band0}
C {ipin.sym} -300 90 0 0 {name=p4 lab=band1}
C {ipin.sym} -300 120 0 0 {name=p5 lab=band2}
C {ipin.sym} -300 150 0 0 {name=p6 lab=band3}
C {ipin.sym} -300 180 0 0 {name=p7 lab=band4}
C {ipin.sym} -300 210 0 0 {name=p8 lab=band5}
C {ipin.sym} -300 240 0 0 {name=p9 lab=band6}
C {opin.sym} -150 270 0 0 {name=p10 lab=i_p}
C {opin.sym} -150 300 0 0 {name=p11 lab=i_n}
C {opin.sym} -150 330 0 0 {name=p12 lab=q_p}
C {opin.sym} -150 360 0 0 {name=p13 lab=q_n}
C {ipin.sym} -300 390 0 0 {name=p14 lab=vbn}
C {iopin.sym} -150 420 0 0 {name=p15 lab=vcc}
C {iopin.sym} -150 450 0 0 {name=p16 lab=vdd}
C {iopin.sym} -150 480 0 0 {name=p17 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RLA1 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=a_p}
T {about 215 ohm} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=RLA2 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=a_n}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l5 lab=a_n}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l6 lab=be_n}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l7 lab=a_tail}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 300 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l9 lab=a_p}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l10 lab=be_p}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l11 lab=a_tail}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=a_n}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=ae_p}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=a_latch}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
T {cross pair adds the lag that a two-stage ring needs} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l17 lab=a_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l18 lab=ae_n}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l19 lab=a_latch}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 300 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l21 lab=vcc}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l22 lab=a_p}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l23 lab=ae_p}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 300 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l25 lab=vcc}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l26 lab=a_n}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l27 lab=ae_n}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/rppd.sym} 1760 300 0 0 {name=REA1 w=1000n l=14u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760.0 270.0 0 0 {name=l29 lab=ae_p}
C {lab_pin.sym} 1760.0 330.0 0 0 {name=l30 lab=gnd}
T {follower pull-down, no lv device at 1.7 V} 1720 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 300 0 0 {name=REA2 w=1000n l=14u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980.0 270.0 0 0 {name=l31 lab=ae_n}
C {lab_pin.sym} 1980.0 330.0 0 0 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MTA1 w=10u l=500n ng=2 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l33 lab=a_tail}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=MTA2 w=10u l=500n ng=2 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l37 lab=a_latch}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=MCA1 w=2u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l41 lab=a_tail}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l42 lab=ctl_p}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l43 lab=a_sp}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l44 lab=gnd}
T {ctl_p speeds the ring through the input pair} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 520 0 0 {name=RCA1 w=500n l=9.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l45 lab=a_sp}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MCA2 w=2u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l47 lab=a_latch}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l48 lab=ctl_n}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l49 lab=a_sn}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l50 lab=gnd}
T {ctl_n slows it through the cross pair} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=RCA2 w=500n l=9.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l51 lab=a_sn}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 520 0 0 {name=CFAp model=cap_cmim w=3.78u l=3.78u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 490.0 0 0 {name=l53 lab=a_p}
C {lab_pin.sym} 1320.0 550.0 0 0 {name=l54 lab=gnd}
T {fixed load centres the bands near 10 GHz at tt} 1280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 520 0 0 {name=CFAn model=cap_cmim w=3.78u l=3.78u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 490.0 0 0 {name=l55 lab=a_n}
C {lab_pin.sym} 1540.0 550.0 0 0 {name=l56 lab=gnd}
C {capa.sym} 1760 520 0 0 {name=Cw_a_p value=5f m=1}
C {lab_pin.sym} 1760.0 490.0 0 0 {name=l57 lab=a_p}
C {lab_pin.sym} 1760.0 550.0 0 0 {name=l58 lab=gnd}
C {capa.sym} 1980 520 0 0 {name=Cw_a_n value=5f m=1}
C {lab_pin.sym} 1980.0 490.0 0 0 {name=l59 lab=a_n}
C {lab_pin.sym} 1980.0 550.0 0 0 {name=l60 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_ae_p value=3f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l61 lab=ae_p}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l62 lab=gnd}
C {capa.sym} 220 740 0 0 {name=Cw_ae_n value=3f m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l63 lab=ae_n}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l64 lab=gnd}
C {capa.sym} 440 740 0 0 {name=Cw_a_tail value=2f m=1}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l65 lab=a_tail}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l66 lab=gnd}
C {capa.sym} 660 740 0 0 {name=Cw_a_latch value=2f m=1}
C {lab_pin.sym} 660.0 710.0 0 0 {name=l67 lab=a_latch}
C {lab_pin.sym} 660.0 770.0 0 0 {name=l68 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 740 0 0 {name=RLB1 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 710.0 0 0 {name=l69 lab=vcc}
C {lab_pin.sym} 880.0 770.0 0 0 {name=l70 lab=b_p}
C {sg13g2_pr/rppd.sym} 1100 740 0 0 {name=RLB2 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l71 lab=vcc}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l72 lab=b_n}
C {sg13g2_pr/npn13G2.sym} 1320 740 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l73 lab=b_n}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l74 lab=ae_p}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l75 lab=b_tail}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 740 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l77 lab=b_p}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l78 lab=ae_n}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l79 lab=b_tail}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1760 740 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780.0 710.0 0 1 {name=l81 lab=b_n}
C {lab_pin.sym} 1740.0 740.0 0 0 {name=l82 lab=be_p}
C {lab_pin.sym} 1780.0 770.0 0 1 {name=l83 lab=b_latch}
C {lab_pin.sym} 1780.0 740.0 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1980 740 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2000.0 710.0 0 1 {name=l85 lab=b_p}
C {lab_pin.sym} 1960.0 740.0 0 0 {name=l86 lab=be_n}
C {lab_pin.sym} 2000.0 770.0 0 1 {name=l87 lab=b_latch}
C {lab_pin.sym} 2000.0 740.0 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l89 lab=vcc}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l90 lab=b_p}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l91 lab=be_p}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 960 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l93 lab=vcc}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l94 lab=b_n}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l95 lab=be_n}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 960 0 0 {name=REB1 w=1000n l=14u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 930.0 0 0 {name=l97 lab=be_p}
C {lab_pin.sym} 440.0 990.0 0 0 {name=l98 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 960 0 0 {name=REB2 w=1000n l=14u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 930.0 0 0 {name=l99 lab=be_n}
C {lab_pin.sym} 660.0 990.0 0 0 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MTB1 w=10u l=500n ng=2 m=10 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l101 lab=b_tail}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MTB2 w=10u l=500n ng=2 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l105 lab=b_latch}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MCB1 w=2u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l109 lab=b_tail}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l110 lab=ctl_p}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l111 lab=b_sp}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/rppd.sym} 1540 960 0 0 {name=RCB1 w=500n l=9.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 930.0 0 0 {name=l113 lab=b_sp}
C {lab_pin.sym} 1540.0 990.0 0 0 {name=l114 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 960 0 0 {name=MCB2 w=2u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1780.0 930.0 0 1 {name=l115 lab=b_latch}
C {lab_pin.sym} 1740.0 960.0 0 0 {name=l116 lab=ctl_n}
C {lab_pin.sym} 1780.0 990.0 0 1 {name=l117 lab=b_sn}
C {lab_pin.sym} 1780.0 960.0 0 1 {name=l118 lab=gnd}
C {sg13g2_pr/rppd.sym} 1980 960 0 0 {name=RCB2 w=500n l=9.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980.0 930.0 0 0 {name=l119 lab=b_sn}
C {lab_pin.sym} 1980.0 990.0 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=CFBp model=cap_cmim w=3.78u l=3.78u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l121 lab=b_p}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l122 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 220 1180 0 0 {name=CFBn model=cap_cmim w=3.78u l=3.78u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 1150.0 0 0 {name=l123 lab=b_n}
C {lab_pin.sym} 220.0 1210.0 0 0 {name=l124 lab=gnd}
C {capa.sym} 440 1180 0 0 {name=Cw_b_p value=5f m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l125 lab=b_p}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l126 lab=gnd}
C {capa.sym} 660 1180 0 0 {name=Cw_b_n value=5f m=1}
C {lab_pin.sym} 660.0 1150.0 0 0 {name=l127 lab=b_n}
C {lab_pin.sym} 660.0 1210.0 0 0 {name=l128 lab=gnd}
C {capa.sym} 880 1180 0 0 {name=Cw_be_p value=3f m=1}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l129 lab=be_p}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l130 lab=gnd}
C {capa.sym} 1100 1180 0 0 {name=Cw_be_n value=3f m=1}
C {lab_pin.sym} 1100.0 1150.0 0 0 {name=l131 lab=be_n}
C {lab_pin.sym} 1100.0 1210.0 0 0 {name=l132 lab=gnd}
C {capa.sym} 1320 1180 0 0 {name=Cw_b_tail value=2f m=1}
C {lab_pin.sym} 1320.0 1150.0 0 0 {name=l133 lab=b_tail}
C {lab_pin.sym} 1320.0 1210.0 0 0 {name=l134 lab=gnd}
C {capa.sym} 1540 1180 0 0 {name=Cw_b_latch value=2f m=1}
C {lab_pin.sym} 1540.0 1150.0 0 0 {name=l135 lab=b_latch}
C {lab_pin.sym} 1540.0 1210.0 0 0 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1180 0 0 {name=MI0P w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1780.0 1210.0 0 1 {name=l137 lab=sw0}
C {lab_pin.sym} 1740.0 1180.0 0 0 {name=l138 lab=band0}
C {lab_pin.sym} 1780.0 1150.0 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1780.0 1180.0 0 1 {name=l140 lab=vdd}
T {a set bit opens its switch, so the code raises the frequency} 1720 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1180 0 0 {name=MI0N w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 2000.0 1150.0 0 1 {name=l141 lab=sw0}
C {lab_pin.sym} 1960.0 1180.0 0 0 {name=l142 lab=band0}
C {lab_pin.sym} 2000.0 1210.0 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 2000.0 1180.0 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MI1P w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l145 lab=sw1}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l146 lab=band1}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MI1N w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l149 lab=sw1}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l150 lab=band1}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1400 0 0 {name=MI2P w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l153 lab=sw2}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l154 lab=band2}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MI2N w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l157 lab=sw2}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l158 lab=band2}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=MI3P w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l161 lab=sw3}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l162 lab=band3}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MI3N w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l165 lab=sw3}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l166 lab=band3}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1400 0 0 {name=MI4P w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l169 lab=sw4}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l170 lab=band4}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=MI4N w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l173 lab=sw4}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l174 lab=band4}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l175 lab=gnd}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1400 0 0 {name=MI5P w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1780.0 1430.0 0 1 {name=l177 lab=sw5}
C {lab_pin.sym} 1740.0 1400.0 0 0 {name=l178 lab=band5}
C {lab_pin.sym} 1780.0 1370.0 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1780.0 1400.0 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1400 0 0 {name=MI5N w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 2000.0 1370.0 0 1 {name=l181 lab=sw5}
C {lab_pin.sym} 1960.0 1400.0 0 0 {name=l182 lab=band5}
C {lab_pin.sym} 2000.0 1430.0 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 2000.0 1400.0 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MI6P w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l185 lab=sw6}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l186 lab=band6}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1620 0 0 {name=MI6N w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l189 lab=sw6}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l190 lab=band6}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 1620 0 0 {name=CB0ap model=cap_cmim w=1.16u l=1.16u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 1590.0 0 0 {name=l193 lab=a_p}
C {lab_pin.sym} 440.0 1650.0 0 0 {name=l194 lab=x0ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=MS0ap w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l195 lab=x0ap}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l196 lab=sw0}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l197 lab=gnd}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l198 lab=gnd}
C {sg13g2_pr/rhigh.sym} 880 1620 0 0 {name=RK0ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 1590.0 0 0 {name=l199 lab=x0ap}
C {lab_pin.sym} 880.0 1650.0 0 0 {name=l200 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 1620 0 0 {name=CB0an model=cap_cmim w=1.16u l=1.16u m=1 spiceprefix=X}
C {lab_pin.sym} 1100.0 1590.0 0 0 {name=l201 lab=a_n}
C {lab_pin.sym} 1100.0 1650.0 0 0 {name=l202 lab=x0an}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1620 0 0 {name=MS0an w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l203 lab=x0an}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l204 lab=sw0}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l205 lab=gnd}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l206 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1540 1620 0 0 {name=RK0an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 1590.0 0 0 {name=l207 lab=x0an}
C {lab_pin.sym} 1540.0 1650.0 0 0 {name=l208 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 1620 0 0 {name=CB1ap model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 1590.0 0 0 {name=l209 lab=a_p}
C {lab_pin.sym} 1760.0 1650.0 0 0 {name=l210 lab=x1ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1620 0 0 {name=MS1ap w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 2000.0 1590.0 0 1 {name=l211 lab=x1ap}
C {lab_pin.sym} 1960.0 1620.0 0 0 {name=l212 lab=sw1}
C {lab_pin.sym} 2000.0 1650.0 0 1 {name=l213 lab=gnd}
C {lab_pin.sym} 2000.0 1620.0 0 1 {name=l214 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 1840 0 0 {name=RK1ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 1810.0 0 0 {name=l215 lab=x1ap}
C {lab_pin.sym} 0.0 1870.0 0 0 {name=l216 lab=gnd}
T {rhigh keeper, about 24k and 0.4 fF: an open plate would otherwise keep the charge of the supply ramp, near 2 V} -40 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 1840 0 0 {name=CB1an model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 1810.0 0 0 {name=l217 lab=a_n}
C {lab_pin.sym} 220.0 1870.0 0 0 {name=l218 lab=x1an}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1840 0 0 {name=MS1an w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l219 lab=x1an}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l220 lab=sw1}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l221 lab=gnd}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l222 lab=gnd}
C {sg13g2_pr/rhigh.sym} 660 1840 0 0 {name=RK1an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 1810.0 0 0 {name=l223 lab=x1an}
C {lab_pin.sym} 660.0 1870.0 0 0 {name=l224 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 1840 0 0 {name=CB1bp model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 1810.0 0 0 {name=l225 lab=b_p}
C {lab_pin.sym} 880.0 1870.0 0 0 {name=l226 lab=x1bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=MS1bp w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l227 lab=x1bp}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l228 lab=sw1}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l229 lab=gnd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l230 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1320 1840 0 0 {name=RK1bp w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 1810.0 0 0 {name=l231 lab=x1bp}
C {lab_pin.sym} 1320.0 1870.0 0 0 {name=l232 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 1840 0 0 {name=CB1bn model=cap_cmim w=1.15u l=1.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 1810.0 0 0 {name=l233 lab=b_n}
C {lab_pin.sym} 1540.0 1870.0 0 0 {name=l234 lab=x1bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1840 0 0 {name=MS1bn w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1780.0 1810.0 0 1 {name=l235 lab=x1bn}
C {lab_pin.sym} 1740.0 1840.0 0 0 {name=l236 lab=sw1}
C {lab_pin.sym} 1780.0 1870.0 0 1 {name=l237 lab=gnd}
C {lab_pin.sym} 1780.0 1840.0 0 1 {name=l238 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1980 1840 0 0 {name=RK1bn w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980.0 1810.0 0 0 {name=l239 lab=x1bn}
C {lab_pin.sym} 1980.0 1870.0 0 0 {name=l240 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2060 0 0 {name=CB2ap model=cap_cmim w=1.64u l=1.64u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 2030.0 0 0 {name=l241 lab=a_p}
C {lab_pin.sym} 0.0 2090.0 0 0 {name=l242 lab=x2ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2060 0 0 {name=MS2ap w=1.2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l243 lab=x2ap}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l244 lab=sw2}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l245 lab=gnd}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l246 lab=gnd}
C {sg13g2_pr/rhigh.sym} 440 2060 0 0 {name=RK2ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 2030.0 0 0 {name=l247 lab=x2ap}
C {lab_pin.sym} 440.0 2090.0 0 0 {name=l248 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 660 2060 0 0 {name=CB2an model=cap_cmim w=1.64u l=1.64u m=1 spiceprefix=X}
C {lab_pin.sym} 660.0 2030.0 0 0 {name=l249 lab=a_n}
C {lab_pin.sym} 660.0 2090.0 0 0 {name=l250 lab=x2an}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2060 0 0 {name=MS2an w=1.2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 900.0 2030.0 0 1 {name=l251 lab=x2an}
C {lab_pin.sym} 860.0 2060.0 0 0 {name=l252 lab=sw2}
C {lab_pin.sym} 900.0 2090.0 0 1 {name=l253 lab=gnd}
C {lab_pin.sym} 900.0 2060.0 0 1 {name=l254 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1100 2060 0 0 {name=RK2an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 2030.0 0 0 {name=l255 lab=x2an}
C {lab_pin.sym} 1100.0 2090.0 0 0 {name=l256 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 2060 0 0 {name=CB2bp model=cap_cmim w=1.64u l=1.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 2030.0 0 0 {name=l257 lab=b_p}
C {lab_pin.sym} 1320.0 2090.0 0 0 {name=l258 lab=x2bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2060 0 0 {name=MS2bp w=1.2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 1560.0 2030.0 0 1 {name=l259 lab=x2bp}
C {lab_pin.sym} 1520.0 2060.0 0 0 {name=l260 lab=sw2}
C {lab_pin.sym} 1560.0 2090.0 0 1 {name=l261 lab=gnd}
C {lab_pin.sym} 1560.0 2060.0 0 1 {name=l262 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1760 2060 0 0 {name=RK2bp w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760.0 2030.0 0 0 {name=l263 lab=x2bp}
C {lab_pin.sym} 1760.0 2090.0 0 0 {name=l264 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1980 2060 0 0 {name=CB2bn model=cap_cmim w=1.64u l=1.64u m=1 spiceprefix=X}
C {lab_pin.sym} 1980.0 2030.0 0 0 {name=l265 lab=b_n}
C {lab_pin.sym} 1980.0 2090.0 0 0 {name=l266 lab=x2bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MS2bn w=1.2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 20.0 2250.0 0 1 {name=l267 lab=x2bn}
C {lab_pin.sym} -20.0 2280.0 0 0 {name=l268 lab=sw2}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l269 lab=gnd}
C {lab_pin.sym} 20.0 2280.0 0 1 {name=l270 lab=gnd}
C {sg13g2_pr/rhigh.sym} 220 2280 0 0 {name=RK2bn w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 2250.0 0 0 {name=l271 lab=x2bn}
C {lab_pin.sym} 220.0 2310.0 0 0 {name=l272 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 2280 0 0 {name=CB3ap model=cap_cmim w=2.35u l=2.35u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 2250.0 0 0 {name=l273 lab=a_p}
C {lab_pin.sym} 440.0 2310.0 0 0 {name=l274 lab=x3ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2280 0 0 {name=MS3ap w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l275 lab=x3ap}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l276 lab=sw3}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l277 lab=gnd}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l278 lab=gnd}
C {sg13g2_pr/rhigh.sym} 880 2280 0 0 {name=RK3ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 2250.0 0 0 {name=l279 lab=x3ap}
C {lab_pin.sym} 880.0 2310.0 0 0 {name=l280 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 2280 0 0 {name=CB3an model=cap_cmim w=2.35u l=2.35u m=1 spiceprefix=X}
C {lab_pin.sym} 1100.0 2250.0 0 0 {name=l281 lab=a_n}
C {lab_pin.sym} 1100.0 2310.0 0 0 {name=l282 lab=x3an}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2280 0 0 {name=MS3an w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1340.0 2250.0 0 1 {name=l283 lab=x3an}
C {lab_pin.sym} 1300.0 2280.0 0 0 {name=l284 lab=sw3}
C {lab_pin.sym} 1340.0 2310.0 0 1 {name=l285 lab=gnd}
C {lab_pin.sym} 1340.0 2280.0 0 1 {name=l286 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1540 2280 0 0 {name=RK3an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 2250.0 0 0 {name=l287 lab=x3an}
C {lab_pin.sym} 1540.0 2310.0 0 0 {name=l288 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 2280 0 0 {name=CB3bp model=cap_cmim w=2.35u l=2.35u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 2250.0 0 0 {name=l289 lab=b_p}
C {lab_pin.sym} 1760.0 2310.0 0 0 {name=l290 lab=x3bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2280 0 0 {name=MS3bp w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 2000.0 2250.0 0 1 {name=l291 lab=x3bp}
C {lab_pin.sym} 1960.0 2280.0 0 0 {name=l292 lab=sw3}
C {lab_pin.sym} 2000.0 2310.0 0 1 {name=l293 lab=gnd}
C {lab_pin.sym} 2000.0 2280.0 0 1 {name=l294 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 2500 0 0 {name=RK3bp w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l295 lab=x3bp}
C {lab_pin.sym} 0.0 2530.0 0 0 {name=l296 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 220 2500 0 0 {name=CB3bn model=cap_cmim w=2.35u l=2.35u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 2470.0 0 0 {name=l297 lab=b_n}
C {lab_pin.sym} 220.0 2530.0 0 0 {name=l298 lab=x3bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2500 0 0 {name=MS3bn w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 460.0 2470.0 0 1 {name=l299 lab=x3bn}
C {lab_pin.sym} 420.0 2500.0 0 0 {name=l300 lab=sw3}
C {lab_pin.sym} 460.0 2530.0 0 1 {name=l301 lab=gnd}
C {lab_pin.sym} 460.0 2500.0 0 1 {name=l302 lab=gnd}
C {sg13g2_pr/rhigh.sym} 660 2500 0 0 {name=RK3bn w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 2470.0 0 0 {name=l303 lab=x3bn}
C {lab_pin.sym} 660.0 2530.0 0 0 {name=l304 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 2500 0 0 {name=CB4ap model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 2470.0 0 0 {name=l305 lab=a_p}
C {lab_pin.sym} 880.0 2530.0 0 0 {name=l306 lab=x4ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2500 0 0 {name=MS4ap w=4.6u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.564p ad=1.564p ps=9.88u pd=9.88u"}
C {lab_pin.sym} 1120.0 2470.0 0 1 {name=l307 lab=x4ap}
C {lab_pin.sym} 1080.0 2500.0 0 0 {name=l308 lab=sw4}
C {lab_pin.sym} 1120.0 2530.0 0 1 {name=l309 lab=gnd}
C {lab_pin.sym} 1120.0 2500.0 0 1 {name=l310 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1320 2500 0 0 {name=RK4ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 2470.0 0 0 {name=l311 lab=x4ap}
C {lab_pin.sym} 1320.0 2530.0 0 0 {name=l312 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 2500 0 0 {name=CB4an model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 2470.0 0 0 {name=l313 lab=a_n}
C {lab_pin.sym} 1540.0 2530.0 0 0 {name=l314 lab=x4an}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2500 0 0 {name=MS4an w=4.6u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.564p ad=1.564p ps=9.88u pd=9.88u"}
C {lab_pin.sym} 1780.0 2470.0 0 1 {name=l315 lab=x4an}
C {lab_pin.sym} 1740.0 2500.0 0 0 {name=l316 lab=sw4}
C {lab_pin.sym} 1780.0 2530.0 0 1 {name=l317 lab=gnd}
C {lab_pin.sym} 1780.0 2500.0 0 1 {name=l318 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1980 2500 0 0 {name=RK4an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980.0 2470.0 0 0 {name=l319 lab=x4an}
C {lab_pin.sym} 1980.0 2530.0 0 0 {name=l320 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2720 0 0 {name=CB4bp model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 2690.0 0 0 {name=l321 lab=b_p}
C {lab_pin.sym} 0.0 2750.0 0 0 {name=l322 lab=x4bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2720 0 0 {name=MS4bp w=4.6u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.564p ad=1.564p ps=9.88u pd=9.88u"}
C {lab_pin.sym} 240.0 2690.0 0 1 {name=l323 lab=x4bp}
C {lab_pin.sym} 200.0 2720.0 0 0 {name=l324 lab=sw4}
C {lab_pin.sym} 240.0 2750.0 0 1 {name=l325 lab=gnd}
C {lab_pin.sym} 240.0 2720.0 0 1 {name=l326 lab=gnd}
C {sg13g2_pr/rhigh.sym} 440 2720 0 0 {name=RK4bp w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 2690.0 0 0 {name=l327 lab=x4bp}
C {lab_pin.sym} 440.0 2750.0 0 0 {name=l328 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 660 2720 0 0 {name=CB4bn model=cap_cmim w=3.31u l=3.31u m=1 spiceprefix=X}
C {lab_pin.sym} 660.0 2690.0 0 0 {name=l329 lab=b_n}
C {lab_pin.sym} 660.0 2750.0 0 0 {name=l330 lab=x4bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2720 0 0 {name=MS4bn w=4.6u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.564p ad=1.564p ps=9.88u pd=9.88u"}
C {lab_pin.sym} 900.0 2690.0 0 1 {name=l331 lab=x4bn}
C {lab_pin.sym} 860.0 2720.0 0 0 {name=l332 lab=sw4}
C {lab_pin.sym} 900.0 2750.0 0 1 {name=l333 lab=gnd}
C {lab_pin.sym} 900.0 2720.0 0 1 {name=l334 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1100 2720 0 0 {name=RK4bn w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 2690.0 0 0 {name=l335 lab=x4bn}
C {lab_pin.sym} 1100.0 2750.0 0 0 {name=l336 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 2720 0 0 {name=CB5ap model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 2690.0 0 0 {name=l337 lab=a_p}
C {lab_pin.sym} 1320.0 2750.0 0 0 {name=l338 lab=x5ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2720 0 0 {name=MS5ap w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1560.0 2690.0 0 1 {name=l339 lab=x5ap}
C {lab_pin.sym} 1520.0 2720.0 0 0 {name=l340 lab=sw5}
C {lab_pin.sym} 1560.0 2750.0 0 1 {name=l341 lab=gnd}
C {lab_pin.sym} 1560.0 2720.0 0 1 {name=l342 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1760 2720 0 0 {name=RK5ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760.0 2690.0 0 0 {name=l343 lab=x5ap}
C {lab_pin.sym} 1760.0 2750.0 0 0 {name=l344 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1980 2720 0 0 {name=CB5an model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1980.0 2690.0 0 0 {name=l345 lab=a_n}
C {lab_pin.sym} 1980.0 2750.0 0 0 {name=l346 lab=x5an}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2940 0 0 {name=MS5an w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 20.0 2910.0 0 1 {name=l347 lab=x5an}
C {lab_pin.sym} -20.0 2940.0 0 0 {name=l348 lab=sw5}
C {lab_pin.sym} 20.0 2970.0 0 1 {name=l349 lab=gnd}
C {lab_pin.sym} 20.0 2940.0 0 1 {name=l350 lab=gnd}
C {sg13g2_pr/rhigh.sym} 220 2940 0 0 {name=RK5an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 2910.0 0 0 {name=l351 lab=x5an}
C {lab_pin.sym} 220.0 2970.0 0 0 {name=l352 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 2940 0 0 {name=CB5bp model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 2910.0 0 0 {name=l353 lab=b_p}
C {lab_pin.sym} 440.0 2970.0 0 0 {name=l354 lab=x5bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2940 0 0 {name=MS5bp w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 680.0 2910.0 0 1 {name=l355 lab=x5bp}
C {lab_pin.sym} 640.0 2940.0 0 0 {name=l356 lab=sw5}
C {lab_pin.sym} 680.0 2970.0 0 1 {name=l357 lab=gnd}
C {lab_pin.sym} 680.0 2940.0 0 1 {name=l358 lab=gnd}
C {sg13g2_pr/rhigh.sym} 880 2940 0 0 {name=RK5bp w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 2910.0 0 0 {name=l359 lab=x5bp}
C {lab_pin.sym} 880.0 2970.0 0 0 {name=l360 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 2940 0 0 {name=CB5bn model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 1100.0 2910.0 0 0 {name=l361 lab=b_n}
C {lab_pin.sym} 1100.0 2970.0 0 0 {name=l362 lab=x5bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2940 0 0 {name=MS5bn w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1340.0 2910.0 0 1 {name=l363 lab=x5bn}
C {lab_pin.sym} 1300.0 2940.0 0 0 {name=l364 lab=sw5}
C {lab_pin.sym} 1340.0 2970.0 0 1 {name=l365 lab=gnd}
C {lab_pin.sym} 1340.0 2940.0 0 1 {name=l366 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1540 2940 0 0 {name=RK5bn w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 2910.0 0 0 {name=l367 lab=x5bn}
C {lab_pin.sym} 1540.0 2970.0 0 0 {name=l368 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 2940 0 0 {name=CB6ap model=cap_cmim w=6.62u l=6.62u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 2910.0 0 0 {name=l369 lab=a_p}
C {lab_pin.sym} 1760.0 2970.0 0 0 {name=l370 lab=x6ap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2940 0 0 {name=MS6ap w=18.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.154p ad=6.154p ps=36.88u pd=36.88u"}
C {lab_pin.sym} 2000.0 2910.0 0 1 {name=l371 lab=x6ap}
C {lab_pin.sym} 1960.0 2940.0 0 0 {name=l372 lab=sw6}
C {lab_pin.sym} 2000.0 2970.0 0 1 {name=l373 lab=gnd}
C {lab_pin.sym} 2000.0 2940.0 0 1 {name=l374 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 3160 0 0 {name=RK6ap w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 3130.0 0 0 {name=l375 lab=x6ap}
C {lab_pin.sym} 0.0 3190.0 0 0 {name=l376 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 220 3160 0 0 {name=CB6an model=cap_cmim w=6.62u l=6.62u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 3130.0 0 0 {name=l377 lab=a_n}
C {lab_pin.sym} 220.0 3190.0 0 0 {name=l378 lab=x6an}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3160 0 0 {name=MS6an w=18.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.154p ad=6.154p ps=36.88u pd=36.88u"}
C {lab_pin.sym} 460.0 3130.0 0 1 {name=l379 lab=x6an}
C {lab_pin.sym} 420.0 3160.0 0 0 {name=l380 lab=sw6}
C {lab_pin.sym} 460.0 3190.0 0 1 {name=l381 lab=gnd}
C {lab_pin.sym} 460.0 3160.0 0 1 {name=l382 lab=gnd}
C {sg13g2_pr/rhigh.sym} 660 3160 0 0 {name=RK6an w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 3130.0 0 0 {name=l383 lab=x6an}
C {lab_pin.sym} 660.0 3190.0 0 0 {name=l384 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 3160 0 0 {name=CB6bp model=cap_cmim w=6.62u l=6.62u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 3130.0 0 0 {name=l385 lab=b_p}
C {lab_pin.sym} 880.0 3190.0 0 0 {name=l386 lab=x6bp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3160 0 0 {name=MS6bp w=18.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.154p ad=6.154p ps=36.88u pd=36.88u"}
C {lab_pin.sym} 1120.0 3130.0 0 1 {name=l387 lab=x6bp}
C {lab_pin.sym} 1080.0 3160.0 0 0 {name=l388 lab=sw6}
C {lab_pin.sym} 1120.0 3190.0 0 1 {name=l389 lab=gnd}
C {lab_pin.sym} 1120.0 3160.0 0 1 {name=l390 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1320 3160 0 0 {name=RK6bp w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 3130.0 0 0 {name=l391 lab=x6bp}
C {lab_pin.sym} 1320.0 3190.0 0 0 {name=l392 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 3160 0 0 {name=CB6bn model=cap_cmim w=6.62u l=6.62u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 3130.0 0 0 {name=l393 lab=b_n}
C {lab_pin.sym} 1540.0 3190.0 0 0 {name=l394 lab=x6bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3160 0 0 {name=MS6bn w=18.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=6.154p ad=6.154p ps=36.88u pd=36.88u"}
C {lab_pin.sym} 1780.0 3130.0 0 1 {name=l395 lab=x6bn}
C {lab_pin.sym} 1740.0 3160.0 0 0 {name=l396 lab=sw6}
C {lab_pin.sym} 1780.0 3190.0 0 1 {name=l397 lab=gnd}
C {lab_pin.sym} 1780.0 3160.0 0 1 {name=l398 lab=gnd}
C {sg13g2_pr/rhigh.sym} 1980 3160 0 0 {name=RK6bn w=0.5u l=8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980.0 3130.0 0 0 {name=l399 lab=x6bn}
C {lab_pin.sym} 1980.0 3190.0 0 0 {name=l400 lab=gnd}
T {band0 loads stage a only, a half step from the smallest usable cap_cmim} 0 60 0 0 0.2 0.2 {}
T {band4 to band6 sit 3.5 to 5 % below binary because the ring slows faster than linearly with load} 0 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 3380 0 0 {name=QBA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 3350.0 0 1 {name=l401 lab=i_n}
C {lab_pin.sym} -20.0 3380.0 0 0 {name=l402 lab=ae_p}
C {lab_pin.sym} 20.0 3410.0 0 1 {name=l403 lab=a_buf}
C {lab_pin.sym} 20.0 3380.0 0 1 {name=l404 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 3380 0 0 {name=QBA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 3350.0 0 1 {name=l405 lab=i_p}
C {lab_pin.sym} 200.0 3380.0 0 0 {name=l406 lab=ae_n}
C {lab_pin.sym} 240.0 3410.0 0 1 {name=l407 lab=a_buf}
C {lab_pin.sym} 240.0 3380.0 0 1 {name=l408 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 3380 0 0 {name=RBA1 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 3350.0 0 0 {name=l409 lab=vcc}
C {lab_pin.sym} 440.0 3410.0 0 0 {name=l410 lab=i_p}
C {sg13g2_pr/rppd.sym} 660 3380 0 0 {name=RBA2 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 3350.0 0 0 {name=l411 lab=vcc}
C {lab_pin.sym} 660.0 3410.0 0 0 {name=l412 lab=i_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3380 0 0 {name=MBA w=10u l=500n ng=2 m=15 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 3350.0 0 1 {name=l413 lab=a_buf}
C {lab_pin.sym} 860.0 3380.0 0 0 {name=l414 lab=vbn}
C {lab_pin.sym} 900.0 3410.0 0 1 {name=l415 lab=gnd}
C {lab_pin.sym} 900.0 3380.0 0 1 {name=l416 lab=gnd}
C {capa.sym} 1100 3380 0 0 {name=Cw_i_p value=3f m=1}
C {lab_pin.sym} 1100.0 3350.0 0 0 {name=l417 lab=i_p}
C {lab_pin.sym} 1100.0 3410.0 0 0 {name=l418 lab=gnd}
C {capa.sym} 1320 3380 0 0 {name=Cw_i_n value=3f m=1}
C {lab_pin.sym} 1320.0 3350.0 0 0 {name=l419 lab=i_n}
C {lab_pin.sym} 1320.0 3410.0 0 0 {name=l420 lab=gnd}
C {capa.sym} 1540 3380 0 0 {name=Cw_a_buf value=2f m=1}
C {lab_pin.sym} 1540.0 3350.0 0 0 {name=l421 lab=a_buf}
C {lab_pin.sym} 1540.0 3410.0 0 0 {name=l422 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1760 3380 0 0 {name=QBB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1780.0 3350.0 0 1 {name=l423 lab=q_n}
C {lab_pin.sym} 1740.0 3380.0 0 0 {name=l424 lab=be_p}
C {lab_pin.sym} 1780.0 3410.0 0 1 {name=l425 lab=b_buf}
C {lab_pin.sym} 1780.0 3380.0 0 1 {name=l426 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1980 3380 0 0 {name=QBB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2000.0 3350.0 0 1 {name=l427 lab=q_p}
C {lab_pin.sym} 1960.0 3380.0 0 0 {name=l428 lab=be_n}
C {lab_pin.sym} 2000.0 3410.0 0 1 {name=l429 lab=b_buf}
C {lab_pin.sym} 2000.0 3380.0 0 1 {name=l430 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RBB1 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 3570.0 0 0 {name=l431 lab=vcc}
C {lab_pin.sym} 0.0 3630.0 0 0 {name=l432 lab=q_p}
C {sg13g2_pr/rppd.sym} 220 3600 0 0 {name=RBB2 w=2u l=1.4u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 3570.0 0 0 {name=l433 lab=vcc}
C {lab_pin.sym} 220.0 3630.0 0 0 {name=l434 lab=q_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3600 0 0 {name=MBB w=10u l=500n ng=2 m=15 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 3570.0 0 1 {name=l435 lab=b_buf}
C {lab_pin.sym} 420.0 3600.0 0 0 {name=l436 lab=vbn}
C {lab_pin.sym} 460.0 3630.0 0 1 {name=l437 lab=gnd}
C {lab_pin.sym} 460.0 3600.0 0 1 {name=l438 lab=gnd}
C {capa.sym} 660 3600 0 0 {name=Cw_q_p value=3f m=1}
C {lab_pin.sym} 660.0 3570.0 0 0 {name=l439 lab=q_p}
C {lab_pin.sym} 660.0 3630.0 0 0 {name=l440 lab=gnd}
C {capa.sym} 880 3600 0 0 {name=Cw_q_n value=3f m=1}
C {lab_pin.sym} 880.0 3570.0 0 0 {name=l441 lab=q_n}
C {lab_pin.sym} 880.0 3630.0 0 0 {name=l442 lab=gnd}
C {capa.sym} 1100 3600 0 0 {name=Cw_b_buf value=2f m=1}
C {lab_pin.sym} 1100.0 3570.0 0 0 {name=l443 lab=b_buf}
C {lab_pin.sym} 1100.0 3630.0 0 0 {name=l444 lab=gnd}
