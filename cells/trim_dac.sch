v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=code0}
C {ipin.sym} -300 30 0 0 {name=p2 lab=code1}
C {ipin.sym} -300 60 0 0 {name=p3 lab=code2}
C {ipin.sym} -300 90 0 0 {name=p4 lab=code3}
C {ipin.sym} -300 120 0 0 {name=p5 lab=code4}
C {ipin.sym} -300 150 0 0 {name=p6 lab=code5}
C {iopin.sym} -150 180 0 0 {name=p7 lab=out_p}
C {iopin.sym} -150 210 0 0 {name=p8 lab=out_n}
C {ipin.sym} -300 240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -150 270 0 0 {name=p10 lab=vcc}
C {iopin.sym} -150 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -150 330 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RC w=500n l=28.91u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=nb}
T {two vbe stack for the cascode bases} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l4 lab=nb}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l5 lab=nm}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l7 lab=nm}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l8 lab=nm}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 660 300 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {capa.sym} 880 300 0 0 {name=Cw_nb value=3f m=1}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l14 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l15 lab=out_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l17 lab=ep}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l18 lab=gnd}
T {keeps every lv device near one vbe} 1060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RK1 w=500n l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l19 lab=ep}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l20 lab=gnd}
T {keeper, holds the emitter near 1 V when vbn is off} 1280 345 0 0 0.2 0.2 {}
C {capa.sym} 1540 300 0 0 {name=Cw_ep value=5f m=1}
C {lab_pin.sym} 1540.0 270.0 0 0 {name=l21 lab=ep}
C {lab_pin.sym} 1540.0 330.0 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l23 lab=out_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l25 lab=en}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/rppd.sym} 220 520 0 0 {name=RK2 w=500n l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l27 lab=en}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l28 lab=gnd}
C {capa.sym} 440 520 0 0 {name=Cw_en value=5f m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l29 lab=en}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l30 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=MP0 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l31 lab=code0_b}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l32 lab=code0}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MN0 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l35 lab=code0_b}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l36 lab=code0}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MU0 w=1000n l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l39 lab=t0}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l42 lab=gnd}
T {binary weighted sinks, long channel for matching} 1060 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=MSP0 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l43 lab=ep}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l44 lab=code0}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l45 lab=t0}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=MSN0 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l47 lab=en}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l48 lab=code0_b}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l49 lab=t0}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l50 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_t0 value=1f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l51 lab=t0}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 740 0 0 {name=MP1 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l53 lab=code1_b}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l54 lab=code1}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=MN1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l57 lab=code1_b}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l58 lab=code1}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=MU1 w=1000n l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=MSP1 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l65 lab=ep}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l66 lab=code1}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l67 lab=t1}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MSN1 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l69 lab=en}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l70 lab=code1_b}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l71 lab=t1}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l72 lab=gnd}
C {capa.sym} 1320 740 0 0 {name=Cw_t1 value=1f m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l73 lab=t1}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l74 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 740 0 0 {name=MP2 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l75 lab=code2_b}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l76 lab=code2}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN2 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l79 lab=code2_b}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l80 lab=code2}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l81 lab=gnd}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MU2 w=1000n l=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l83 lab=t2}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l86 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MSP2 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l87 lab=ep}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l88 lab=code2}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l89 lab=t2}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l90 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MSN2 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l91 lab=en}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l92 lab=code2_b}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l93 lab=t2}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l94 lab=gnd}
C {capa.sym} 880 960 0 0 {name=Cw_t2 value=1f m=1}
C {lab_pin.sym} 880.0 930.0 0 0 {name=l95 lab=t2}
C {lab_pin.sym} 880.0 990.0 0 0 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MP3 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l97 lab=code3_b}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l98 lab=code3}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MN3 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l101 lab=code3_b}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l102 lab=code3}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MU3 w=1000n l=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l105 lab=t3}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MSP3 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l109 lab=ep}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l110 lab=code3}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l111 lab=t3}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1180 0 0 {name=MSN3 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l113 lab=en}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l114 lab=code3_b}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l115 lab=t3}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l116 lab=gnd}
C {capa.sym} 440 1180 0 0 {name=Cw_t3 value=1f m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l117 lab=t3}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l118 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1180 0 0 {name=MP4 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l119 lab=code4_b}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l120 lab=code4}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MN4 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l123 lab=code4_b}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l124 lab=code4}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l126 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MU4 w=1000n l=4u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l127 lab=t4}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=MSP4 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l131 lab=ep}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l132 lab=code4}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l133 lab=t4}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l134 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=MSN4 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l135 lab=en}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l136 lab=code4_b}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l137 lab=t4}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l138 lab=gnd}
C {capa.sym} 0 1400 0 0 {name=Cw_t4 value=1f m=1}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l139 lab=t4}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l140 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=MP5 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l141 lab=code5_b}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l142 lab=code5}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MN5 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l145 lab=code5_b}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l146 lab=code5}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l147 lab=gnd}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MU5 w=1000n l=4u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l149 lab=t5}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MSP5 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l153 lab=ep}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l154 lab=code5}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l155 lab=t5}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MSN5 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l157 lab=en}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l158 lab=code5_b}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l159 lab=t5}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l160 lab=gnd}
C {capa.sym} 1320 1400 0 0 {name=Cw_t5 value=1f m=1}
C {lab_pin.sym} 1320.0 1370.0 0 0 {name=l161 lab=t5}
C {lab_pin.sym} 1320.0 1430.0 0 0 {name=l162 lab=gnd}
