v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=d_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=clk_n}
C {opin.sym} -150 120 0 0 {name=p5 lab=e_p}
C {opin.sym} -150 150 0 0 {name=p6 lab=e_n}
C {opin.sym} -150 180 0 0 {name=p7 lab=o_p}
C {opin.sym} -150 210 0 0 {name=p8 lab=o_n}
C {ipin.sym} -300 240 0 0 {name=p9 lab=vbn}
C {iopin.sym} -150 270 0 0 {name=p10 lab=vcc}
C {iopin.sym} -150 300 0 0 {name=p11 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=ck_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=RFp w=500n l=25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l5 lab=ck_p}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l6 lab=gnd}
T {clock shifted one vbe, about 0.12 mA} 180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l8 lab=clk_n}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=ck_n}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RFn w=500n l=25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=ck_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {capa.sym} 880 300 0 0 {name=Cw_ck_p value=5f m=1}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l13 lab=ck_p}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l14 lab=gnd}
C {capa.sym} 1100 300 0 0 {name=Cw_ck_n value=5f m=1}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l15 lab=ck_n}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RLap w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l18 lab=a_p}
T {even bit, sampled on the rising clock edge, 0.25 mA into 1.2k, the unit carries more than 100 uA at this drain voltage} 1280 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 300 0 0 {name=RLan w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 270.0 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1540.0 330.0 0 0 {name=l20 lab=a_n}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Qa1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l21 lab=a_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l22 lab=d_p}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l23 lab=et_a}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 520 0 0 {name=Qa2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l25 lab=a_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l26 lab=d_n}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l27 lab=et_a}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 520 0 0 {name=Qa3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l29 lab=a_n}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l30 lab=a_p}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l31 lab=eh_a}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 520 0 0 {name=Qa4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l33 lab=a_p}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l34 lab=a_n}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l35 lab=eh_a}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 520 0 0 {name=Qa5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l37 lab=et_a}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l38 lab=ck_n}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l39 lab=tail_a}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 520 0 0 {name=Qa6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l41 lab=eh_a}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l42 lab=ck_p}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l43 lab=tail_a}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=Ma w=10u l=500n ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l45 lab=tail_a}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l48 lab=gnd}
C {capa.sym} 1540 520 0 0 {name=Cw_a_p value=2f m=1}
C {lab_pin.sym} 1540.0 490.0 0 0 {name=l49 lab=a_p}
C {lab_pin.sym} 1540.0 550.0 0 0 {name=l50 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_a_n value=2f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l51 lab=a_n}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l52 lab=gnd}
C {capa.sym} 220 740 0 0 {name=Cw_tail_a value=1f m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l53 lab=tail_a}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 740 0 0 {name=RLbp w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l56 lab=e_p}
C {sg13g2_pr/rppd.sym} 660 740 0 0 {name=RLbn w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 710.0 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 660.0 770.0 0 0 {name=l58 lab=e_n}
C {sg13g2_pr/npn13G2.sym} 880 740 0 0 {name=Qb1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l59 lab=e_n}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l60 lab=a_p}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l61 lab=et_b}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 740 0 0 {name=Qb2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l63 lab=e_p}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l64 lab=a_n}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l65 lab=et_b}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 740 0 0 {name=Qb3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l67 lab=e_n}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l68 lab=e_p}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l69 lab=eh_b}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l70 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 740 0 0 {name=Qb4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l71 lab=e_p}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l72 lab=e_n}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l73 lab=eh_b}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l74 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=Qb5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l75 lab=et_b}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l76 lab=ck_p}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l77 lab=tail_b}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l78 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 960 0 0 {name=Qb6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l79 lab=eh_b}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l80 lab=ck_n}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l81 lab=tail_b}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=Mb w=10u l=500n ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l83 lab=tail_b}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l86 lab=gnd}
C {capa.sym} 660 960 0 0 {name=Cw_e_p value=2f m=1}
C {lab_pin.sym} 660.0 930.0 0 0 {name=l87 lab=e_p}
C {lab_pin.sym} 660.0 990.0 0 0 {name=l88 lab=gnd}
C {capa.sym} 880 960 0 0 {name=Cw_e_n value=2f m=1}
C {lab_pin.sym} 880.0 930.0 0 0 {name=l89 lab=e_n}
C {lab_pin.sym} 880.0 990.0 0 0 {name=l90 lab=gnd}
C {capa.sym} 1100 960 0 0 {name=Cw_tail_b value=1f m=1}
C {lab_pin.sym} 1100.0 930.0 0 0 {name=l91 lab=tail_b}
C {lab_pin.sym} 1100.0 990.0 0 0 {name=l92 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 960 0 0 {name=RLcp w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 930.0 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 1320.0 990.0 0 0 {name=l94 lab=c_p}
T {odd bit, sampled on the falling edge} 1280 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 960 0 0 {name=RLcn w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 930.0 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 1540.0 990.0 0 0 {name=l96 lab=c_n}
C {sg13g2_pr/npn13G2.sym} 0 1180 0 0 {name=Qc1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l97 lab=c_n}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l98 lab=d_p}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l99 lab=et_c}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 1180 0 0 {name=Qc2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l101 lab=c_p}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l102 lab=d_n}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l103 lab=et_c}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 1180 0 0 {name=Qc3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l105 lab=c_n}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l106 lab=c_p}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l107 lab=eh_c}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 1180 0 0 {name=Qc4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l109 lab=c_p}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l110 lab=c_n}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l111 lab=eh_c}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 1180 0 0 {name=Qc5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l113 lab=et_c}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l114 lab=ck_p}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l115 lab=tail_c}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 1180 0 0 {name=Qc6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l117 lab=eh_c}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l118 lab=ck_n}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l119 lab=tail_c}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=Mc w=10u l=500n ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l121 lab=tail_c}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l122 lab=vbn}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l123 lab=gnd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l124 lab=gnd}
C {capa.sym} 1540 1180 0 0 {name=Cw_c_p value=2f m=1}
C {lab_pin.sym} 1540.0 1150.0 0 0 {name=l125 lab=c_p}
C {lab_pin.sym} 1540.0 1210.0 0 0 {name=l126 lab=gnd}
C {capa.sym} 0 1400 0 0 {name=Cw_c_n value=2f m=1}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l127 lab=c_n}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l128 lab=gnd}
C {capa.sym} 220 1400 0 0 {name=Cw_tail_c value=1f m=1}
C {lab_pin.sym} 220.0 1370.0 0 0 {name=l129 lab=tail_c}
C {lab_pin.sym} 220.0 1430.0 0 0 {name=l130 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 1400 0 0 {name=RLdp w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 1370.0 0 0 {name=l131 lab=vcc}
C {lab_pin.sym} 440.0 1430.0 0 0 {name=l132 lab=f_p}
C {sg13g2_pr/rppd.sym} 660 1400 0 0 {name=RLdn w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 1370.0 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 660.0 1430.0 0 0 {name=l134 lab=f_n}
C {sg13g2_pr/npn13G2.sym} 880 1400 0 0 {name=Qd1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l135 lab=f_n}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l136 lab=c_p}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l137 lab=et_d}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 1400 0 0 {name=Qd2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l139 lab=f_p}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l140 lab=c_n}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l141 lab=et_d}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l142 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 1400 0 0 {name=Qd3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l143 lab=f_n}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l144 lab=f_p}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l145 lab=eh_d}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l146 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 1400 0 0 {name=Qd4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l147 lab=f_p}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l148 lab=f_n}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l149 lab=eh_d}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 1620 0 0 {name=Qd5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l151 lab=et_d}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l152 lab=ck_n}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l153 lab=tail_d}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l154 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 1620 0 0 {name=Qd6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l155 lab=eh_d}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l156 lab=ck_p}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l157 lab=tail_d}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l158 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1620 0 0 {name=Md w=10u l=500n ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l159 lab=tail_d}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l162 lab=gnd}
C {capa.sym} 660 1620 0 0 {name=Cw_f_p value=2f m=1}
C {lab_pin.sym} 660.0 1590.0 0 0 {name=l163 lab=f_p}
C {lab_pin.sym} 660.0 1650.0 0 0 {name=l164 lab=gnd}
C {capa.sym} 880 1620 0 0 {name=Cw_f_n value=2f m=1}
C {lab_pin.sym} 880.0 1590.0 0 0 {name=l165 lab=f_n}
C {lab_pin.sym} 880.0 1650.0 0 0 {name=l166 lab=gnd}
C {capa.sym} 1100 1620 0 0 {name=Cw_tail_d value=1f m=1}
C {lab_pin.sym} 1100.0 1590.0 0 0 {name=l167 lab=tail_d}
C {lab_pin.sym} 1100.0 1650.0 0 0 {name=l168 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 1620 0 0 {name=RLep w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 1590.0 0 0 {name=l169 lab=vcc}
C {lab_pin.sym} 1320.0 1650.0 0 0 {name=l170 lab=o_p}
T {third latch retimes the odd bit to the rising edge} 1280 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 1620 0 0 {name=RLen w=500n l=2.1u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 1590.0 0 0 {name=l171 lab=vcc}
C {lab_pin.sym} 1540.0 1650.0 0 0 {name=l172 lab=o_n}
C {sg13g2_pr/npn13G2.sym} 0 1840 0 0 {name=Qe1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l173 lab=o_n}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l174 lab=f_p}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l175 lab=et_e}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 1840 0 0 {name=Qe2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l177 lab=o_p}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l178 lab=f_n}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l179 lab=et_e}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 1840 0 0 {name=Qe3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l181 lab=o_n}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l182 lab=o_p}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l183 lab=eh_e}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 1840 0 0 {name=Qe4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l185 lab=o_p}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l186 lab=o_n}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l187 lab=eh_e}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 1840 0 0 {name=Qe5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l189 lab=et_e}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l190 lab=ck_p}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l191 lab=tail_e}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 1840 0 0 {name=Qe6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l193 lab=eh_e}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l194 lab=ck_n}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l195 lab=tail_e}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1840 0 0 {name=Me w=10u l=500n ng=2 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 1810.0 0 1 {name=l197 lab=tail_e}
C {lab_pin.sym} 1300.0 1840.0 0 0 {name=l198 lab=vbn}
C {lab_pin.sym} 1340.0 1870.0 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 1340.0 1840.0 0 1 {name=l200 lab=gnd}
C {capa.sym} 1540 1840 0 0 {name=Cw_o_p value=2f m=1}
C {lab_pin.sym} 1540.0 1810.0 0 0 {name=l201 lab=o_p}
C {lab_pin.sym} 1540.0 1870.0 0 0 {name=l202 lab=gnd}
C {capa.sym} 0 2060 0 0 {name=Cw_o_n value=2f m=1}
C {lab_pin.sym} 0.0 2030.0 0 0 {name=l203 lab=o_n}
C {lab_pin.sym} 0.0 2090.0 0 0 {name=l204 lab=gnd}
C {capa.sym} 220 2060 0 0 {name=Cw_tail_e value=1f m=1}
C {lab_pin.sym} 220.0 2030.0 0 0 {name=l205 lab=tail_e}
C {lab_pin.sym} 220.0 2090.0 0 0 {name=l206 lab=gnd}
