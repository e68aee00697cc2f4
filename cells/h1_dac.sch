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
C {ipin.sym} -300 165 0 0 {name=p15 lab=sign}
C {iopin.sym} -150 180 0 0 {name=p7 lab=a_p}
C {iopin.sym} -150 210 0 0 {name=p8 lab=a_n}
C {iopin.sym} -150 240 0 0 {name=p9 lab=b_p}
C {iopin.sym} -150 270 0 0 {name=p10 lab=b_n}
C {ipin.sym} -300 300 0 0 {name=p11 lab=vbn}
C {iopin.sym} -150 330 0 0 {name=p12 lab=vcc}
C {iopin.sym} -150 360 0 0 {name=p13 lab=vdd}
C {iopin.sym} -150 390 0 0 {name=p14 lab=gnd}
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
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l15 lab=a_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l17 lab=eap}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l18 lab=gnd}
T {keeps every lv device near one vbe} 1060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RK1 w=500n l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l19 lab=eap}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l20 lab=gnd}
T {keeper, holds the emitter near 1 V when vbn is off} 1280 345 0 0 0.2 0.2 {}
C {capa.sym} 1540 300 0 0 {name=Cw_eap value=5f m=1}
C {lab_pin.sym} 1540.0 270.0 0 0 {name=l21 lab=eap}
C {lab_pin.sym} 1540.0 330.0 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l23 lab=a_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l25 lab=ean}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/rppd.sym} 220 520 0 0 {name=RK2 w=500n l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l27 lab=ean}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l28 lab=gnd}
C {capa.sym} 440 520 0 0 {name=Cw_ean value=5f m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l29 lab=ean}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l30 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 520 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l31 lab=b_p}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l33 lab=ebp}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l34 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 520 0 0 {name=RK3 w=500n l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l35 lab=ebp}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l36 lab=gnd}
C {capa.sym} 1100 520 0 0 {name=Cw_ebp value=5f m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l37 lab=ebp}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 520 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l39 lab=b_n}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l40 lab=nb}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l41 lab=ebn}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 1540 520 0 0 {name=RK4 w=500n l=97u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 490.0 0 0 {name=l43 lab=ebn}
C {lab_pin.sym} 1540.0 550.0 0 0 {name=l44 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_ebn value=5f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l45 lab=ebn}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l46 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 740 0 0 {name=MFA w=1000n l=2u ng=1 m=63 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l47 lab=tfa}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l50 lab=gnd}
T {fixed 63 units put code 0 at zero threshold with a constant common mode} 180 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=MFA1 w=1000n l=130n ng=1 m=63 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l51 lab=eap}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l52 lab=sign_b}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l53 lab=tfa}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l54 lab=gnd}
T {63 units like the fixed sink, so every tail sits at one drain voltage} 400 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=MFB w=1000n l=2u ng=1 m=63 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l55 lab=tfb}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=MFB1 w=1000n l=130n ng=1 m=63 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l59 lab=ebn}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l60 lab=sign_b}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l61 lab=tfb}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l62 lab=gnd}
C {capa.sym} 1100 740 0 0 {name=Cw_tfa value=1f m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l63 lab=tfa}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l64 lab=gnd}
C {capa.sym} 1320 740 0 0 {name=Cw_tfb value=1f m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l65 lab=tfb}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l66 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 740 0 0 {name=MP0 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l67 lab=code0_b}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l68 lab=code0}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN0 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l71 lab=code0_b}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l72 lab=code0}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l74 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MUA0 w=1000n l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l75 lab=tA0}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l78 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MSA01 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l79 lab=eap}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l80 lab=sel0}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l81 lab=tA0}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MSA02 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l83 lab=ean}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l84 lab=sel0_b}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l85 lab=tA0}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l86 lab=gnd}
C {capa.sym} 880 960 0 0 {name=Cw_tA0 value=1f m=1}
C {lab_pin.sym} 880.0 930.0 0 0 {name=l87 lab=tA0}
C {lab_pin.sym} 880.0 990.0 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MUB0 w=1000n l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l89 lab=tB0}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MSB01 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l93 lab=ebn}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l94 lab=sel0}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l95 lab=tB0}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MSB02 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l97 lab=ebp}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l98 lab=sel0_b}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l99 lab=tB0}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l100 lab=gnd}
C {capa.sym} 0 1180 0 0 {name=Cw_tB0 value=1f m=1}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l101 lab=tB0}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l102 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1180 0 0 {name=MP1 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l103 lab=code1_b}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l104 lab=code1}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1180 0 0 {name=MN1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l107 lab=code1_b}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l108 lab=code1}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l109 lab=gnd}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l110 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1180 0 0 {name=MUA1 w=1000n l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l111 lab=tA1}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MSA11 w=1000n l=130n ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l115 lab=eap}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l116 lab=sel1}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l117 lab=tA1}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l118 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MSA12 w=1000n l=130n ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l119 lab=ean}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l120 lab=sel1_b}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l121 lab=tA1}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l122 lab=gnd}
C {capa.sym} 1320 1180 0 0 {name=Cw_tA1 value=1f m=1}
C {lab_pin.sym} 1320.0 1150.0 0 0 {name=l123 lab=tA1}
C {lab_pin.sym} 1320.0 1210.0 0 0 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=MUB1 w=1000n l=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l125 lab=tB1}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l126 lab=vbn}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MSB11 w=1000n l=130n ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l129 lab=ebn}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l130 lab=sel1}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l131 lab=tB1}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MSB12 w=1000n l=130n ng=1 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l133 lab=ebp}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l134 lab=sel1_b}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l135 lab=tB1}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l136 lab=gnd}
C {capa.sym} 440 1400 0 0 {name=Cw_tB1 value=1f m=1}
C {lab_pin.sym} 440.0 1370.0 0 0 {name=l137 lab=tB1}
C {lab_pin.sym} 440.0 1430.0 0 0 {name=l138 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=MP2 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l139 lab=code2_b}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l140 lab=code2}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MN2 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l143 lab=code2_b}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l144 lab=code2}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l146 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MUA2 w=1000n l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l147 lab=tA2}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l148 lab=vbn}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l149 lab=gnd}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=MSA21 w=1000n l=130n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l151 lab=eap}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l152 lab=sel2}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l153 lab=tA2}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=MSA22 w=1000n l=130n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l155 lab=ean}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l156 lab=sel2_b}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l157 lab=tA2}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l158 lab=gnd}
C {capa.sym} 0 1620 0 0 {name=Cw_tA2 value=1f m=1}
C {lab_pin.sym} 0.0 1590.0 0 0 {name=l159 lab=tA2}
C {lab_pin.sym} 0.0 1650.0 0 0 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1620 0 0 {name=MUB2 w=1000n l=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l161 lab=tB2}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l162 lab=vbn}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l163 lab=gnd}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1620 0 0 {name=MSB21 w=1000n l=130n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l165 lab=ebn}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l166 lab=sel2}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l167 lab=tB2}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=MSB22 w=1000n l=130n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l169 lab=ebp}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l170 lab=sel2_b}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l171 lab=tB2}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l172 lab=gnd}
C {capa.sym} 880 1620 0 0 {name=Cw_tB2 value=1f m=1}
C {lab_pin.sym} 880.0 1590.0 0 0 {name=l173 lab=tB2}
C {lab_pin.sym} 880.0 1650.0 0 0 {name=l174 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1620 0 0 {name=MP3 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l175 lab=code3_b}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l176 lab=code3}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1620 0 0 {name=MN3 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l179 lab=code3_b}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l180 lab=code3}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l181 lab=gnd}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l182 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1620 0 0 {name=MUA3 w=1000n l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1590.0 0 1 {name=l183 lab=tA3}
C {lab_pin.sym} 1520.0 1620.0 0 0 {name=l184 lab=vbn}
C {lab_pin.sym} 1560.0 1650.0 0 1 {name=l185 lab=gnd}
C {lab_pin.sym} 1560.0 1620.0 0 1 {name=l186 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MSA31 w=1000n l=130n ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l187 lab=eap}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l188 lab=sel3}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l189 lab=tA3}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l190 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1840 0 0 {name=MSA32 w=1000n l=130n ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l191 lab=ean}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l192 lab=sel3_b}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l193 lab=tA3}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l194 lab=gnd}
C {capa.sym} 440 1840 0 0 {name=Cw_tA3 value=1f m=1}
C {lab_pin.sym} 440.0 1810.0 0 0 {name=l195 lab=tA3}
C {lab_pin.sym} 440.0 1870.0 0 0 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1840 0 0 {name=MUB3 w=1000n l=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l197 lab=tB3}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1840 0 0 {name=MSB31 w=1000n l=130n ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l201 lab=ebn}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l202 lab=sel3}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l203 lab=tB3}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=MSB32 w=1000n l=130n ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l205 lab=ebp}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l206 lab=sel3_b}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l207 lab=tB3}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l208 lab=gnd}
C {capa.sym} 1320 1840 0 0 {name=Cw_tB3 value=1f m=1}
C {lab_pin.sym} 1320.0 1810.0 0 0 {name=l209 lab=tB3}
C {lab_pin.sym} 1320.0 1870.0 0 0 {name=l210 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1840 0 0 {name=MP4 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 1870.0 0 1 {name=l211 lab=code4_b}
C {lab_pin.sym} 1520.0 1840.0 0 0 {name=l212 lab=code4}
C {lab_pin.sym} 1560.0 1810.0 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1560.0 1840.0 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MN4 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l215 lab=code4_b}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l216 lab=code4}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l217 lab=gnd}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l218 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2060 0 0 {name=MUA4 w=1000n l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l219 lab=tA4}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l220 lab=vbn}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l221 lab=gnd}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l222 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2060 0 0 {name=MSA41 w=1000n l=130n ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2030.0 0 1 {name=l223 lab=eap}
C {lab_pin.sym} 420.0 2060.0 0 0 {name=l224 lab=sel4}
C {lab_pin.sym} 460.0 2090.0 0 1 {name=l225 lab=tA4}
C {lab_pin.sym} 460.0 2060.0 0 1 {name=l226 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2060 0 0 {name=MSA42 w=1000n l=130n ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l227 lab=ean}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l228 lab=sel4_b}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l229 lab=tA4}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l230 lab=gnd}
C {capa.sym} 880 2060 0 0 {name=Cw_tA4 value=1f m=1}
C {lab_pin.sym} 880.0 2030.0 0 0 {name=l231 lab=tA4}
C {lab_pin.sym} 880.0 2090.0 0 0 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=MUB4 w=1000n l=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l233 lab=tB4}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l234 lab=vbn}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l235 lab=gnd}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2060 0 0 {name=MSB41 w=1000n l=130n ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 2030.0 0 1 {name=l237 lab=ebn}
C {lab_pin.sym} 1300.0 2060.0 0 0 {name=l238 lab=sel4}
C {lab_pin.sym} 1340.0 2090.0 0 1 {name=l239 lab=tB4}
C {lab_pin.sym} 1340.0 2060.0 0 1 {name=l240 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2060 0 0 {name=MSB42 w=1000n l=130n ng=1 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2030.0 0 1 {name=l241 lab=ebp}
C {lab_pin.sym} 1520.0 2060.0 0 0 {name=l242 lab=sel4_b}
C {lab_pin.sym} 1560.0 2090.0 0 1 {name=l243 lab=tB4}
C {lab_pin.sym} 1560.0 2060.0 0 1 {name=l244 lab=gnd}
C {capa.sym} 0 2280 0 0 {name=Cw_tB4 value=1f m=1}
C {lab_pin.sym} 0.0 2250.0 0 0 {name=l245 lab=tB4}
C {lab_pin.sym} 0.0 2310.0 0 0 {name=l246 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2280 0 0 {name=MP5 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 240.0 2310.0 0 1 {name=l247 lab=code5_b}
C {lab_pin.sym} 200.0 2280.0 0 0 {name=l248 lab=code5}
C {lab_pin.sym} 240.0 2250.0 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 240.0 2280.0 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2280 0 0 {name=MN5 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 2250.0 0 1 {name=l251 lab=code5_b}
C {lab_pin.sym} 420.0 2280.0 0 0 {name=l252 lab=code5}
C {lab_pin.sym} 460.0 2310.0 0 1 {name=l253 lab=gnd}
C {lab_pin.sym} 460.0 2280.0 0 1 {name=l254 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2280 0 0 {name=MUA5 w=1000n l=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l255 lab=tA5}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l256 lab=vbn}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l257 lab=gnd}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l258 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2280 0 0 {name=MSA51 w=1000n l=130n ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 2250.0 0 1 {name=l259 lab=eap}
C {lab_pin.sym} 860.0 2280.0 0 0 {name=l260 lab=sel5}
C {lab_pin.sym} 900.0 2310.0 0 1 {name=l261 lab=tA5}
C {lab_pin.sym} 900.0 2280.0 0 1 {name=l262 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2280 0 0 {name=MSA52 w=1000n l=130n ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2250.0 0 1 {name=l263 lab=ean}
C {lab_pin.sym} 1080.0 2280.0 0 0 {name=l264 lab=sel5_b}
C {lab_pin.sym} 1120.0 2310.0 0 1 {name=l265 lab=tA5}
C {lab_pin.sym} 1120.0 2280.0 0 1 {name=l266 lab=gnd}
C {capa.sym} 1320 2280 0 0 {name=Cw_tA5 value=1f m=1}
C {lab_pin.sym} 1320.0 2250.0 0 0 {name=l267 lab=tA5}
C {lab_pin.sym} 1320.0 2310.0 0 0 {name=l268 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2280 0 0 {name=MUB5 w=1000n l=2u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2250.0 0 1 {name=l269 lab=tB5}
C {lab_pin.sym} 1520.0 2280.0 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 1560.0 2310.0 0 1 {name=l271 lab=gnd}
C {lab_pin.sym} 1560.0 2280.0 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MSB51 w=1000n l=130n ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2470.0 0 1 {name=l273 lab=ebn}
C {lab_pin.sym} -20.0 2500.0 0 0 {name=l274 lab=sel5}
C {lab_pin.sym} 20.0 2530.0 0 1 {name=l275 lab=tB5}
C {lab_pin.sym} 20.0 2500.0 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2500 0 0 {name=MSB52 w=1000n l=130n ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2470.0 0 1 {name=l277 lab=ebp}
C {lab_pin.sym} 200.0 2500.0 0 0 {name=l278 lab=sel5_b}
C {lab_pin.sym} 240.0 2530.0 0 1 {name=l279 lab=tB5}
C {lab_pin.sym} 240.0 2500.0 0 1 {name=l280 lab=gnd}
C {capa.sym} 440 2500 0 0 {name=Cw_tB5 value=1f m=1}
C {lab_pin.sym} 440.0 2470.0 0 0 {name=l281 lab=tB5}
C {lab_pin.sym} 440.0 2530.0 0 0 {name=l282 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MFA2 w=1000n l=130n ng=1 m=63 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2770.0 0 1 {name=l283 lab=ean}
C {lab_pin.sym} -20.0 2800.0 0 0 {name=l284 lab=sign}
C {lab_pin.sym} 20.0 2830.0 0 1 {name=l285 lab=tfa}
C {lab_pin.sym} 20.0 2800.0 0 1 {name=l286 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2800 0 0 {name=MFB2 w=1000n l=130n ng=1 m=63 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2770.0 0 1 {name=l287 lab=ebp}
C {lab_pin.sym} 200.0 2800.0 0 0 {name=l288 lab=sign}
C {lab_pin.sym} 240.0 2830.0 0 1 {name=l289 lab=tfb}
C {lab_pin.sym} 240.0 2800.0 0 1 {name=l290 lab=gnd}
T {sign 1 moves the fixed sinks to a_n and b_p} -40 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2800 0 0 {name=MPS w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 460.0 2830.0 0 1 {name=l291 lab=sign_b}
C {lab_pin.sym} 420.0 2800.0 0 0 {name=l292 lab=sign}
C {lab_pin.sym} 460.0 2770.0 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 460.0 2800.0 0 1 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2800 0 0 {name=MNS w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 2770.0 0 1 {name=l295 lab=sign_b}
C {lab_pin.sym} 640.0 2800.0 0 0 {name=l296 lab=sign}
C {lab_pin.sym} 680.0 2830.0 0 1 {name=l297 lab=gnd}
C {lab_pin.sym} 680.0 2800.0 0 1 {name=l298 lab=gnd}
C {capa.sym} 880 2800 0 0 {name=Cw_sign value=2f m=1}
C {lab_pin.sym} 880.0 2770.0 0 0 {name=l299 lab=sign}
C {lab_pin.sym} 880.0 2830.0 0 0 {name=l300 lab=gnd}
C {capa.sym} 1100 2800 0 0 {name=Cw_sign_b value=2f m=1}
C {lab_pin.sym} 1100.0 2770.0 0 0 {name=l301 lab=sign_b}
C {lab_pin.sym} 1100.0 2830.0 0 0 {name=l302 lab=gnd}
T {sign and sign_b run past all six bits} 840 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3020 0 0 {name=MTN00 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 2990.0 0 1 {name=l303 lab=code0}
C {lab_pin.sym} -20.0 3020.0 0 0 {name=l304 lab=sign_b}
C {lab_pin.sym} 20.0 3050.0 0 1 {name=l305 lab=sel0}
C {lab_pin.sym} 20.0 3020.0 0 1 {name=l306 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3020 0 0 {name=MTP00 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 3050.0 0 1 {name=l307 lab=sel0}
C {lab_pin.sym} 200.0 3020.0 0 0 {name=l308 lab=sign}
C {lab_pin.sym} 240.0 2990.0 0 1 {name=l309 lab=code0}
C {lab_pin.sym} 240.0 3020.0 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3020 0 0 {name=MTN01 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 2990.0 0 1 {name=l311 lab=code0_b}
C {lab_pin.sym} 420.0 3020.0 0 0 {name=l312 lab=sign}
C {lab_pin.sym} 460.0 3050.0 0 1 {name=l313 lab=sel0}
C {lab_pin.sym} 460.0 3020.0 0 1 {name=l314 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3020 0 0 {name=MTP01 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 3050.0 0 1 {name=l315 lab=sel0}
C {lab_pin.sym} 640.0 3020.0 0 0 {name=l316 lab=sign_b}
C {lab_pin.sym} 680.0 2990.0 0 1 {name=l317 lab=code0_b}
C {lab_pin.sym} 680.0 3020.0 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3020 0 0 {name=MPX0 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 3050.0 0 1 {name=l319 lab=sel0_b}
C {lab_pin.sym} 860.0 3020.0 0 0 {name=l320 lab=sel0}
C {lab_pin.sym} 900.0 2990.0 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 900.0 3020.0 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3020 0 0 {name=MNX0 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 2990.0 0 1 {name=l323 lab=sel0_b}
C {lab_pin.sym} 1080.0 3020.0 0 0 {name=l324 lab=sel0}
C {lab_pin.sym} 1120.0 3050.0 0 1 {name=l325 lab=gnd}
C {lab_pin.sym} 1120.0 3020.0 0 1 {name=l326 lab=gnd}
T {transmission gates pick code or code_b, static} -40 3065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3240 0 0 {name=MTN10 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 3210.0 0 1 {name=l327 lab=code1}
C {lab_pin.sym} -20.0 3240.0 0 0 {name=l328 lab=sign_b}
C {lab_pin.sym} 20.0 3270.0 0 1 {name=l329 lab=sel1}
C {lab_pin.sym} 20.0 3240.0 0 1 {name=l330 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3240 0 0 {name=MTP10 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 3270.0 0 1 {name=l331 lab=sel1}
C {lab_pin.sym} 200.0 3240.0 0 0 {name=l332 lab=sign}
C {lab_pin.sym} 240.0 3210.0 0 1 {name=l333 lab=code1}
C {lab_pin.sym} 240.0 3240.0 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3240 0 0 {name=MTN11 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 3210.0 0 1 {name=l335 lab=code1_b}
C {lab_pin.sym} 420.0 3240.0 0 0 {name=l336 lab=sign}
C {lab_pin.sym} 460.0 3270.0 0 1 {name=l337 lab=sel1}
C {lab_pin.sym} 460.0 3240.0 0 1 {name=l338 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3240 0 0 {name=MTP11 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 3270.0 0 1 {name=l339 lab=sel1}
C {lab_pin.sym} 640.0 3240.0 0 0 {name=l340 lab=sign_b}
C {lab_pin.sym} 680.0 3210.0 0 1 {name=l341 lab=code1_b}
C {lab_pin.sym} 680.0 3240.0 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3240 0 0 {name=MPX1 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 3270.0 0 1 {name=l343 lab=sel1_b}
C {lab_pin.sym} 860.0 3240.0 0 0 {name=l344 lab=sel1}
C {lab_pin.sym} 900.0 3210.0 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 900.0 3240.0 0 1 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3240 0 0 {name=MNX1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 3210.0 0 1 {name=l347 lab=sel1_b}
C {lab_pin.sym} 1080.0 3240.0 0 0 {name=l348 lab=sel1}
C {lab_pin.sym} 1120.0 3270.0 0 1 {name=l349 lab=gnd}
C {lab_pin.sym} 1120.0 3240.0 0 1 {name=l350 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3460 0 0 {name=MTN20 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 3430.0 0 1 {name=l351 lab=code2}
C {lab_pin.sym} -20.0 3460.0 0 0 {name=l352 lab=sign_b}
C {lab_pin.sym} 20.0 3490.0 0 1 {name=l353 lab=sel2}
C {lab_pin.sym} 20.0 3460.0 0 1 {name=l354 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3460 0 0 {name=MTP20 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 3490.0 0 1 {name=l355 lab=sel2}
C {lab_pin.sym} 200.0 3460.0 0 0 {name=l356 lab=sign}
C {lab_pin.sym} 240.0 3430.0 0 1 {name=l357 lab=code2}
C {lab_pin.sym} 240.0 3460.0 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3460 0 0 {name=MTN21 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 3430.0 0 1 {name=l359 lab=code2_b}
C {lab_pin.sym} 420.0 3460.0 0 0 {name=l360 lab=sign}
C {lab_pin.sym} 460.0 3490.0 0 1 {name=l361 lab=sel2}
C {lab_pin.sym} 460.0 3460.0 0 1 {name=l362 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3460 0 0 {name=MTP21 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 3490.0 0 1 {name=l363 lab=sel2}
C {lab_pin.sym} 640.0 3460.0 0 0 {name=l364 lab=sign_b}
C {lab_pin.sym} 680.0 3430.0 0 1 {name=l365 lab=code2_b}
C {lab_pin.sym} 680.0 3460.0 0 1 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3460 0 0 {name=MPX2 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 3490.0 0 1 {name=l367 lab=sel2_b}
C {lab_pin.sym} 860.0 3460.0 0 0 {name=l368 lab=sel2}
C {lab_pin.sym} 900.0 3430.0 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 900.0 3460.0 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3460 0 0 {name=MNX2 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 3430.0 0 1 {name=l371 lab=sel2_b}
C {lab_pin.sym} 1080.0 3460.0 0 0 {name=l372 lab=sel2}
C {lab_pin.sym} 1120.0 3490.0 0 1 {name=l373 lab=gnd}
C {lab_pin.sym} 1120.0 3460.0 0 1 {name=l374 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3680 0 0 {name=MTN30 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 3650.0 0 1 {name=l375 lab=code3}
C {lab_pin.sym} -20.0 3680.0 0 0 {name=l376 lab=sign_b}
C {lab_pin.sym} 20.0 3710.0 0 1 {name=l377 lab=sel3}
C {lab_pin.sym} 20.0 3680.0 0 1 {name=l378 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3680 0 0 {name=MTP30 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 3710.0 0 1 {name=l379 lab=sel3}
C {lab_pin.sym} 200.0 3680.0 0 0 {name=l380 lab=sign}
C {lab_pin.sym} 240.0 3650.0 0 1 {name=l381 lab=code3}
C {lab_pin.sym} 240.0 3680.0 0 1 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3680 0 0 {name=MTN31 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 3650.0 0 1 {name=l383 lab=code3_b}
C {lab_pin.sym} 420.0 3680.0 0 0 {name=l384 lab=sign}
C {lab_pin.sym} 460.0 3710.0 0 1 {name=l385 lab=sel3}
C {lab_pin.sym} 460.0 3680.0 0 1 {name=l386 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3680 0 0 {name=MTP31 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 3710.0 0 1 {name=l387 lab=sel3}
C {lab_pin.sym} 640.0 3680.0 0 0 {name=l388 lab=sign_b}
C {lab_pin.sym} 680.0 3650.0 0 1 {name=l389 lab=code3_b}
C {lab_pin.sym} 680.0 3680.0 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3680 0 0 {name=MPX3 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 3710.0 0 1 {name=l391 lab=sel3_b}
C {lab_pin.sym} 860.0 3680.0 0 0 {name=l392 lab=sel3}
C {lab_pin.sym} 900.0 3650.0 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 900.0 3680.0 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3680 0 0 {name=MNX3 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 3650.0 0 1 {name=l395 lab=sel3_b}
C {lab_pin.sym} 1080.0 3680.0 0 0 {name=l396 lab=sel3}
C {lab_pin.sym} 1120.0 3710.0 0 1 {name=l397 lab=gnd}
C {lab_pin.sym} 1120.0 3680.0 0 1 {name=l398 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MTN40 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 3870.0 0 1 {name=l399 lab=code4}
C {lab_pin.sym} -20.0 3900.0 0 0 {name=l400 lab=sign_b}
C {lab_pin.sym} 20.0 3930.0 0 1 {name=l401 lab=sel4}
C {lab_pin.sym} 20.0 3900.0 0 1 {name=l402 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3900 0 0 {name=MTP40 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 3930.0 0 1 {name=l403 lab=sel4}
C {lab_pin.sym} 200.0 3900.0 0 0 {name=l404 lab=sign}
C {lab_pin.sym} 240.0 3870.0 0 1 {name=l405 lab=code4}
C {lab_pin.sym} 240.0 3900.0 0 1 {name=l406 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3900 0 0 {name=MTN41 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 3870.0 0 1 {name=l407 lab=code4_b}
C {lab_pin.sym} 420.0 3900.0 0 0 {name=l408 lab=sign}
C {lab_pin.sym} 460.0 3930.0 0 1 {name=l409 lab=sel4}
C {lab_pin.sym} 460.0 3900.0 0 1 {name=l410 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3900 0 0 {name=MTP41 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 3930.0 0 1 {name=l411 lab=sel4}
C {lab_pin.sym} 640.0 3900.0 0 0 {name=l412 lab=sign_b}
C {lab_pin.sym} 680.0 3870.0 0 1 {name=l413 lab=code4_b}
C {lab_pin.sym} 680.0 3900.0 0 1 {name=l414 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3900 0 0 {name=MPX4 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 3930.0 0 1 {name=l415 lab=sel4_b}
C {lab_pin.sym} 860.0 3900.0 0 0 {name=l416 lab=sel4}
C {lab_pin.sym} 900.0 3870.0 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 900.0 3900.0 0 1 {name=l418 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3900 0 0 {name=MNX4 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 3870.0 0 1 {name=l419 lab=sel4_b}
C {lab_pin.sym} 1080.0 3900.0 0 0 {name=l420 lab=sel4}
C {lab_pin.sym} 1120.0 3930.0 0 1 {name=l421 lab=gnd}
C {lab_pin.sym} 1120.0 3900.0 0 1 {name=l422 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4120 0 0 {name=MTN50 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 4090.0 0 1 {name=l423 lab=code5}
C {lab_pin.sym} -20.0 4120.0 0 0 {name=l424 lab=sign_b}
C {lab_pin.sym} 20.0 4150.0 0 1 {name=l425 lab=sel5}
C {lab_pin.sym} 20.0 4120.0 0 1 {name=l426 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 4120 0 0 {name=MTP50 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 4150.0 0 1 {name=l427 lab=sel5}
C {lab_pin.sym} 200.0 4120.0 0 0 {name=l428 lab=sign}
C {lab_pin.sym} 240.0 4090.0 0 1 {name=l429 lab=code5}
C {lab_pin.sym} 240.0 4120.0 0 1 {name=l430 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 4120 0 0 {name=MTN51 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 4090.0 0 1 {name=l431 lab=code5_b}
C {lab_pin.sym} 420.0 4120.0 0 0 {name=l432 lab=sign}
C {lab_pin.sym} 460.0 4150.0 0 1 {name=l433 lab=sel5}
C {lab_pin.sym} 460.0 4120.0 0 1 {name=l434 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4120 0 0 {name=MTP51 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 4150.0 0 1 {name=l435 lab=sel5}
C {lab_pin.sym} 640.0 4120.0 0 0 {name=l436 lab=sign_b}
C {lab_pin.sym} 680.0 4090.0 0 1 {name=l437 lab=code5_b}
C {lab_pin.sym} 680.0 4120.0 0 1 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 4120 0 0 {name=MPX5 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 4150.0 0 1 {name=l439 lab=sel5_b}
C {lab_pin.sym} 860.0 4120.0 0 0 {name=l440 lab=sel5}
C {lab_pin.sym} 900.0 4090.0 0 1 {name=l441 lab=vdd}
C {lab_pin.sym} 900.0 4120.0 0 1 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4120 0 0 {name=MNX5 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 4090.0 0 1 {name=l443 lab=sel5_b}
C {lab_pin.sym} 1080.0 4120.0 0 0 {name=l444 lab=sel5}
C {lab_pin.sym} 1120.0 4150.0 0 1 {name=l445 lab=gnd}
C {lab_pin.sym} 1120.0 4120.0 0 1 {name=l446 lab=gnd}
