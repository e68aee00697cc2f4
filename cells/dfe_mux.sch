v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=a_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=a_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=b_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=b_n}
C {ipin.sym} -300 120 0 0 {name=p5 lab=sel_p}
C {ipin.sym} -300 150 0 0 {name=p6 lab=sel_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=cal_a}
C {ipin.sym} -300 210 0 0 {name=p8 lab=cal_b}
C {opin.sym} -150 240 0 0 {name=p9 lab=out_p}
C {opin.sym} -150 270 0 0 {name=p10 lab=out_n}
C {ipin.sym} -300 300 0 0 {name=p11 lab=vbn}
C {iopin.sym} -150 330 0 0 {name=p12 lab=vcc}
C {iopin.sym} -150 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -150 390 0 0 {name=p14 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=sel_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=ss_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
T {select follower, 0.25 mA} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=sel_n}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=ss_n}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=RB1 w=1000n l=25.02u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l9 lab=ss_p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RB2 w=1000n l=25.02u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=ss_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=QF3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=vcc}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=fix}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
T {fixed base for the forcing devices, one vbe down like the select} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RB3 w=500n l=30.86u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l17 lab=fix}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l18 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RL1 w=2u l=1.39u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l20 lab=out_p}
T {300 mV swing at 1.4 mA} 1280 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 300 0 0 {name=RL2 w=2u l=1.39u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 270.0 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 1540.0 330.0 0 0 {name=l22 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l24 lab=a_p}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l25 lab=ea}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 520 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l27 lab=out_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l28 lab=a_n}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l29 lab=ea}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 520 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l31 lab=out_n}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l32 lab=b_p}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l33 lab=eb}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 520 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l36 lab=b_n}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l37 lab=eb}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 520 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l39 lab=ea}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l40 lab=ss_p}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l41 lab=tn}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l42 lab=gnd}
T {last decision high selects latch a} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 520 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l43 lab=eb}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l44 lab=ss_n}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l45 lab=tn}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 520 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l47 lab=ea}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l48 lab=fix}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l49 lab=tfa}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 520 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l51 lab=eb}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l52 lab=fix}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l53 lab=tfb}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 740 0 0 {name=RK1 w=500n l=194.28u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l55 lab=tfa}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l56 lab=gnd}
T {keeper, the forcing emitters float while their tails are off} -40 785 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 740 0 0 {name=RK2 w=500n l=194.28u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l57 lab=tfb}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l58 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=MT1 w=10u l=500n ng=2 m=14 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l59 lab=tn}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l60 lab=gn}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l62 lab=gnd}
T {one of three tails is on. a pass device from vbn to these gates stopped the operating point, so each gate has its own mirror} 400 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=MT2 w=10u l=500n ng=2 m=14 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l63 lab=tfa}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l64 lab=ga}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=MT3 w=10u l=500n ng=2 m=14 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l67 lab=tfb}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l68 lab=gb}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l69 lab=gnd}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l70 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=MP1 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l71 lab=cal_a_b}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l72 lab=cal_a}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=MN1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l75 lab=cal_a_b}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l76 lab=cal_a}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l78 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 740 0 0 {name=MP2 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l79 lab=cal_b_b}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l80 lab=cal_b}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN2 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l83 lab=cal_b_b}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l84 lab=cal_b}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l86 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=MP3 w=1.2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l87 lab=nor_m}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l88 lab=cal_a}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=MP4 w=1.2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l91 lab=run}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l92 lab=cal_b}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l93 lab=nor_m}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MN3 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l95 lab=run}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l96 lab=cal_a}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MN4 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l99 lab=run}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l100 lab=cal_b}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l101 lab=gnd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MP5 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l103 lab=run_b}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l104 lab=run}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MN5 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l107 lab=run_b}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l108 lab=run}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MR w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l111 lab=pr}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l114 lab=gnd}
T {reference for the local tail mirrors} 1500 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MPR w=4u l=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l115 lab=pr}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l116 lab=pr}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1180 0 0 {name=MPSgn w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l119 lab=gn_s}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l120 lab=run_b}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1180 0 0 {name=MPMgn w=4u l=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l123 lab=gn}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l124 lab=pr}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l125 lab=gn_s}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1180 0 0 {name=MDgn w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l127 lab=gn}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l128 lab=gn}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MPDgn w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l131 lab=gn}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l132 lab=run_b}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l134 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=MPSga w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l135 lab=ga_s}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l136 lab=cal_a_b}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1180 0 0 {name=MPMga w=4u l=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l139 lab=ga}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l140 lab=pr}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l141 lab=ga_s}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=MDga w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l143 lab=ga}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l144 lab=ga}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l146 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MPDga w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l147 lab=ga}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l148 lab=cal_a_b}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l149 lab=gnd}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=MPSgb w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l151 lab=gb_s}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l152 lab=cal_b_b}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1400 0 0 {name=MPMgb w=4u l=500n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l155 lab=gb}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l156 lab=pr}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l157 lab=gb_s}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MDgb w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l159 lab=gb}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l160 lab=gb}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MPDgb w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l163 lab=gb}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l164 lab=cal_b_b}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l165 lab=gnd}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l166 lab=gnd}
C {capa.sym} 1100 1400 0 0 {name=Cw_out_p value=2f m=1}
C {lab_pin.sym} 1100.0 1370.0 0 0 {name=l167 lab=out_p}
C {lab_pin.sym} 1100.0 1430.0 0 0 {name=l168 lab=gnd}
C {capa.sym} 1320 1400 0 0 {name=Cw_out_n value=2f m=1}
C {lab_pin.sym} 1320.0 1370.0 0 0 {name=l169 lab=out_n}
C {lab_pin.sym} 1320.0 1430.0 0 0 {name=l170 lab=gnd}
C {capa.sym} 1540 1400 0 0 {name=Cw_ss_p value=3f m=1}
C {lab_pin.sym} 1540.0 1370.0 0 0 {name=l171 lab=ss_p}
C {lab_pin.sym} 1540.0 1430.0 0 0 {name=l172 lab=gnd}
C {capa.sym} 0 1620 0 0 {name=Cw_ss_n value=3f m=1}
C {lab_pin.sym} 0.0 1590.0 0 0 {name=l173 lab=ss_n}
C {lab_pin.sym} 0.0 1650.0 0 0 {name=l174 lab=gnd}
C {capa.sym} 220 1620 0 0 {name=Cw_fix value=3f m=1}
C {lab_pin.sym} 220.0 1590.0 0 0 {name=l175 lab=fix}
C {lab_pin.sym} 220.0 1650.0 0 0 {name=l176 lab=gnd}
C {capa.sym} 440 1620 0 0 {name=Cw_ea value=1f m=1}
C {lab_pin.sym} 440.0 1590.0 0 0 {name=l177 lab=ea}
C {lab_pin.sym} 440.0 1650.0 0 0 {name=l178 lab=gnd}
C {capa.sym} 660 1620 0 0 {name=Cw_eb value=1f m=1}
C {lab_pin.sym} 660.0 1590.0 0 0 {name=l179 lab=eb}
C {lab_pin.sym} 660.0 1650.0 0 0 {name=l180 lab=gnd}
C {capa.sym} 880 1620 0 0 {name=Cw_tn value=1f m=1}
C {lab_pin.sym} 880.0 1590.0 0 0 {name=l181 lab=tn}
C {lab_pin.sym} 880.0 1650.0 0 0 {name=l182 lab=gnd}
C {capa.sym} 1100 1620 0 0 {name=Cw_tfa value=1f m=1}
C {lab_pin.sym} 1100.0 1590.0 0 0 {name=l183 lab=tfa}
C {lab_pin.sym} 1100.0 1650.0 0 0 {name=l184 lab=gnd}
C {capa.sym} 1320 1620 0 0 {name=Cw_tfb value=1f m=1}
C {lab_pin.sym} 1320.0 1590.0 0 0 {name=l185 lab=tfb}
C {lab_pin.sym} 1320.0 1650.0 0 0 {name=l186 lab=gnd}
C {capa.sym} 1540 1620 0 0 {name=Cw_gn value=2f m=1}
C {lab_pin.sym} 1540.0 1590.0 0 0 {name=l187 lab=gn}
C {lab_pin.sym} 1540.0 1650.0 0 0 {name=l188 lab=gnd}
C {capa.sym} 0 1840 0 0 {name=Cw_ga value=2f m=1}
C {lab_pin.sym} 0.0 1810.0 0 0 {name=l189 lab=ga}
C {lab_pin.sym} 0.0 1870.0 0 0 {name=l190 lab=gnd}
C {capa.sym} 220 1840 0 0 {name=Cw_gb value=2f m=1}
C {lab_pin.sym} 220.0 1810.0 0 0 {name=l191 lab=gb}
C {lab_pin.sym} 220.0 1870.0 0 0 {name=l192 lab=gnd}
