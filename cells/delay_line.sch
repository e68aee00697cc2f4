v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=in_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=code0}
C {ipin.sym} -300 90 0 0 {name=p4 lab=code1}
C {ipin.sym} -300 120 0 0 {name=p5 lab=code2}
C {ipin.sym} -300 150 0 0 {name=p6 lab=code3}
C {ipin.sym} -300 180 0 0 {name=p7 lab=code4}
C {opin.sym} -150 210 0 0 {name=p8 lab=out_p}
C {opin.sym} -150 240 0 0 {name=p9 lab=out_n}
C {ipin.sym} -300 270 0 0 {name=p10 lab=vbn}
C {iopin.sym} -150 300 0 0 {name=p11 lab=vcc}
C {iopin.sym} -150 330 0 0 {name=p12 lab=vdd}
C {iopin.sym} -150 360 0 0 {name=p13 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RL0P w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=d1_p}
T {333 ohm, 400 mV inside the line for gain at the slow corner} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=RL0N w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=d1_n}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=Q0P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l5 lab=d1_n}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l7 lab=e0}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 300 0 0 {name=Q0N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l9 lab=d1_p}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l11 lab=e0}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=QC0 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=e0}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=t0}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
T {cascode keeps the tail device off the 1.7 V emitter node} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MT0 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l17 lab=t0}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 300 0 0 {name=CB00p model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l21 lab=d1_p}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l22 lab=x00p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=MS00p w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l23 lab=x00p}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l24 lab=code0}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l26 lab=gnd}
T {an open switch leaks its plate to ground} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1760 300 0 0 {name=CB00n model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 270.0 0 0 {name=l27 lab=d1_n}
C {lab_pin.sym} 1760.0 330.0 0 0 {name=l28 lab=x00n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 300 0 0 {name=MS00n w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 2000.0 270.0 0 1 {name=l29 lab=x00n}
C {lab_pin.sym} 1960.0 300.0 0 0 {name=l30 lab=code0}
C {lab_pin.sym} 2000.0 330.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 2000.0 300.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CB01p model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 0 {name=l33 lab=d1_p}
C {lab_pin.sym} 0.0 550.0 0 0 {name=l34 lab=x01p}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=MS01p w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l35 lab=x01p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l36 lab=code1}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 520 0 0 {name=CB01n model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l39 lab=d1_n}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l40 lab=x01n}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=MS01n w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l41 lab=x01n}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 520 0 0 {name=CB02p model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l45 lab=d1_p}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l46 lab=x02p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MS02p w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l47 lab=x02p}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l48 lab=code2}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l49 lab=gnd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l50 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 520 0 0 {name=CB02n model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 490.0 0 0 {name=l51 lab=d1_n}
C {lab_pin.sym} 1320.0 550.0 0 0 {name=l52 lab=x02n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=MS02n w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l53 lab=x02n}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l54 lab=code2}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 520 0 0 {name=CB03p model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 490.0 0 0 {name=l57 lab=d1_p}
C {lab_pin.sym} 1760.0 550.0 0 0 {name=l58 lab=x03p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 520 0 0 {name=MS03p w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 2000.0 490.0 0 1 {name=l59 lab=x03p}
C {lab_pin.sym} 1960.0 520.0 0 0 {name=l60 lab=code3}
C {lab_pin.sym} 2000.0 550.0 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 2000.0 520.0 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 740 0 0 {name=CB03n model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l63 lab=d1_n}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l64 lab=x03n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 740 0 0 {name=MS03n w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l65 lab=x03n}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l66 lab=code3}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 740 0 0 {name=CB04p model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l69 lab=d1_p}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l70 lab=x04p}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=MS04p w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l71 lab=x04p}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l72 lab=code4}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l73 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l74 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 740 0 0 {name=CB04n model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 710.0 0 0 {name=l75 lab=d1_n}
C {lab_pin.sym} 880.0 770.0 0 0 {name=l76 lab=x04n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MS04n w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l77 lab=x04n}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l78 lab=code4}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l80 lab=gnd}
C {capa.sym} 1320 740 0 0 {name=Cw_d1_p value=5f m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l81 lab=d1_p}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l82 lab=gnd}
C {capa.sym} 1540 740 0 0 {name=Cw_d1_n value=5f m=1}
C {lab_pin.sym} 1540.0 710.0 0 0 {name=l83 lab=d1_n}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l84 lab=gnd}
C {capa.sym} 1760 740 0 0 {name=Cw_e0 value=2f m=1}
C {lab_pin.sym} 1760.0 710.0 0 0 {name=l85 lab=e0}
C {lab_pin.sym} 1760.0 770.0 0 0 {name=l86 lab=gnd}
C {capa.sym} 1980 740 0 0 {name=Cw_t0 value=2f m=1}
C {lab_pin.sym} 1980.0 710.0 0 0 {name=l87 lab=t0}
C {lab_pin.sym} 1980.0 770.0 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RL1P w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 930.0 0 0 {name=l89 lab=vcc}
C {lab_pin.sym} 0.0 990.0 0 0 {name=l90 lab=d2_p}
C {sg13g2_pr/rppd.sym} 220 960 0 0 {name=RL1N w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 930.0 0 0 {name=l91 lab=vcc}
C {lab_pin.sym} 220.0 990.0 0 0 {name=l92 lab=d2_n}
C {sg13g2_pr/npn13G2.sym} 440 960 0 0 {name=Q1P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l93 lab=d2_n}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l94 lab=d1_p}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l95 lab=e1}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 960 0 0 {name=Q1N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l97 lab=d2_p}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l98 lab=d1_n}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l99 lab=e1}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 960 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l101 lab=e1}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l102 lab=vcas}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l103 lab=t1}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MT1 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l105 lab=t1}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 960 0 0 {name=CB10p model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 930.0 0 0 {name=l109 lab=d2_p}
C {lab_pin.sym} 1320.0 990.0 0 0 {name=l110 lab=x10p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MS10p w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l111 lab=x10p}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l112 lab=code0}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l114 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 960 0 0 {name=CB10n model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 930.0 0 0 {name=l115 lab=d2_n}
C {lab_pin.sym} 1760.0 990.0 0 0 {name=l116 lab=x10n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 960 0 0 {name=MS10n w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 2000.0 930.0 0 1 {name=l117 lab=x10n}
C {lab_pin.sym} 1960.0 960.0 0 0 {name=l118 lab=code0}
C {lab_pin.sym} 2000.0 990.0 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 2000.0 960.0 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=CB11p model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l121 lab=d2_p}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l122 lab=x11p}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1180 0 0 {name=MS11p w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l123 lab=x11p}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l124 lab=code1}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l125 lab=gnd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l126 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 1180 0 0 {name=CB11n model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l127 lab=d2_n}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l128 lab=x11n}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1180 0 0 {name=MS11n w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l129 lab=x11n}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l130 lab=code1}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 1180 0 0 {name=CB12p model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l133 lab=d2_p}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l134 lab=x12p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=MS12p w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l135 lab=x12p}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l136 lab=code2}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l138 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 1180 0 0 {name=CB12n model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 1150.0 0 0 {name=l139 lab=d2_n}
C {lab_pin.sym} 1320.0 1210.0 0 0 {name=l140 lab=x12n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=MS12n w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l141 lab=x12n}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l142 lab=code2}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 1180 0 0 {name=CB13p model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 1150.0 0 0 {name=l145 lab=d2_p}
C {lab_pin.sym} 1760.0 1210.0 0 0 {name=l146 lab=x13p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1180 0 0 {name=MS13p w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 2000.0 1150.0 0 1 {name=l147 lab=x13p}
C {lab_pin.sym} 1960.0 1180.0 0 0 {name=l148 lab=code3}
C {lab_pin.sym} 2000.0 1210.0 0 1 {name=l149 lab=gnd}
C {lab_pin.sym} 2000.0 1180.0 0 1 {name=l150 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CB13n model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l151 lab=d2_n}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l152 lab=x13n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MS13n w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l153 lab=x13n}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l154 lab=code3}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 1400 0 0 {name=CB14p model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 1370.0 0 0 {name=l157 lab=d2_p}
C {lab_pin.sym} 440.0 1430.0 0 0 {name=l158 lab=x14p}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MS14p w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l159 lab=x14p}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l160 lab=code4}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 1400 0 0 {name=CB14n model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 1370.0 0 0 {name=l163 lab=d2_n}
C {lab_pin.sym} 880.0 1430.0 0 0 {name=l164 lab=x14n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MS14n w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l165 lab=x14n}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l166 lab=code4}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l168 lab=gnd}
C {capa.sym} 1320 1400 0 0 {name=Cw_d2_p value=5f m=1}
C {lab_pin.sym} 1320.0 1370.0 0 0 {name=l169 lab=d2_p}
C {lab_pin.sym} 1320.0 1430.0 0 0 {name=l170 lab=gnd}
C {capa.sym} 1540 1400 0 0 {name=Cw_d2_n value=5f m=1}
C {lab_pin.sym} 1540.0 1370.0 0 0 {name=l171 lab=d2_n}
C {lab_pin.sym} 1540.0 1430.0 0 0 {name=l172 lab=gnd}
C {capa.sym} 1760 1400 0 0 {name=Cw_e1 value=2f m=1}
C {lab_pin.sym} 1760.0 1370.0 0 0 {name=l173 lab=e1}
C {lab_pin.sym} 1760.0 1430.0 0 0 {name=l174 lab=gnd}
C {capa.sym} 1980 1400 0 0 {name=Cw_t1 value=2f m=1}
C {lab_pin.sym} 1980.0 1370.0 0 0 {name=l175 lab=t1}
C {lab_pin.sym} 1980.0 1430.0 0 0 {name=l176 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=RL2P w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 1590.0 0 0 {name=l177 lab=vcc}
C {lab_pin.sym} 0.0 1650.0 0 0 {name=l178 lab=d3_p}
C {sg13g2_pr/rppd.sym} 220 1620 0 0 {name=RL2N w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 1590.0 0 0 {name=l179 lab=vcc}
C {lab_pin.sym} 220.0 1650.0 0 0 {name=l180 lab=d3_n}
C {sg13g2_pr/npn13G2.sym} 440 1620 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l181 lab=d3_n}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l182 lab=d2_p}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l183 lab=e2}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 1620 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l185 lab=d3_p}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l186 lab=d2_n}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l187 lab=e2}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 1620 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 1590.0 0 1 {name=l189 lab=e2}
C {lab_pin.sym} 860.0 1620.0 0 0 {name=l190 lab=vcas}
C {lab_pin.sym} 900.0 1650.0 0 1 {name=l191 lab=t2}
C {lab_pin.sym} 900.0 1620.0 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1620 0 0 {name=MT2 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l193 lab=t2}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 1620 0 0 {name=CB20p model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 1590.0 0 0 {name=l197 lab=d3_p}
C {lab_pin.sym} 1320.0 1650.0 0 0 {name=l198 lab=x20p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1620 0 0 {name=MS20p w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 1590.0 0 1 {name=l199 lab=x20p}
C {lab_pin.sym} 1520.0 1620.0 0 0 {name=l200 lab=code0}
C {lab_pin.sym} 1560.0 1650.0 0 1 {name=l201 lab=gnd}
C {lab_pin.sym} 1560.0 1620.0 0 1 {name=l202 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 1620 0 0 {name=CB20n model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 1590.0 0 0 {name=l203 lab=d3_n}
C {lab_pin.sym} 1760.0 1650.0 0 0 {name=l204 lab=x20n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1620 0 0 {name=MS20n w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 2000.0 1590.0 0 1 {name=l205 lab=x20n}
C {lab_pin.sym} 1960.0 1620.0 0 0 {name=l206 lab=code0}
C {lab_pin.sym} 2000.0 1650.0 0 1 {name=l207 lab=gnd}
C {lab_pin.sym} 2000.0 1620.0 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=CB21p model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 1810.0 0 0 {name=l209 lab=d3_p}
C {lab_pin.sym} 0.0 1870.0 0 0 {name=l210 lab=x21p}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1840 0 0 {name=MS21p w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l211 lab=x21p}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l212 lab=code1}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l213 lab=gnd}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l214 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 1840 0 0 {name=CB21n model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 1810.0 0 0 {name=l215 lab=d3_n}
C {lab_pin.sym} 440.0 1870.0 0 0 {name=l216 lab=x21n}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1840 0 0 {name=MS21n w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l217 lab=x21n}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l218 lab=code1}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 1840 0 0 {name=CB22p model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 1810.0 0 0 {name=l221 lab=d3_p}
C {lab_pin.sym} 880.0 1870.0 0 0 {name=l222 lab=x22p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=MS22p w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l223 lab=x22p}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l224 lab=code2}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l225 lab=gnd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l226 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 1840 0 0 {name=CB22n model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 1810.0 0 0 {name=l227 lab=d3_n}
C {lab_pin.sym} 1320.0 1870.0 0 0 {name=l228 lab=x22n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1840 0 0 {name=MS22n w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1560.0 1810.0 0 1 {name=l229 lab=x22n}
C {lab_pin.sym} 1520.0 1840.0 0 0 {name=l230 lab=code2}
C {lab_pin.sym} 1560.0 1870.0 0 1 {name=l231 lab=gnd}
C {lab_pin.sym} 1560.0 1840.0 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 1840 0 0 {name=CB23p model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 1810.0 0 0 {name=l233 lab=d3_p}
C {lab_pin.sym} 1760.0 1870.0 0 0 {name=l234 lab=x23p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1840 0 0 {name=MS23p w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 2000.0 1810.0 0 1 {name=l235 lab=x23p}
C {lab_pin.sym} 1960.0 1840.0 0 0 {name=l236 lab=code3}
C {lab_pin.sym} 2000.0 1870.0 0 1 {name=l237 lab=gnd}
C {lab_pin.sym} 2000.0 1840.0 0 1 {name=l238 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2060 0 0 {name=CB23n model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 2030.0 0 0 {name=l239 lab=d3_n}
C {lab_pin.sym} 0.0 2090.0 0 0 {name=l240 lab=x23n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2060 0 0 {name=MS23n w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l241 lab=x23n}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l242 lab=code3}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l243 lab=gnd}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 2060 0 0 {name=CB24p model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 2030.0 0 0 {name=l245 lab=d3_p}
C {lab_pin.sym} 440.0 2090.0 0 0 {name=l246 lab=x24p}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2060 0 0 {name=MS24p w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l247 lab=x24p}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l248 lab=code4}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l249 lab=gnd}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l250 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 2060 0 0 {name=CB24n model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 2030.0 0 0 {name=l251 lab=d3_n}
C {lab_pin.sym} 880.0 2090.0 0 0 {name=l252 lab=x24n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=MS24n w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l253 lab=x24n}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l254 lab=code4}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l256 lab=gnd}
C {capa.sym} 1320 2060 0 0 {name=Cw_d3_p value=5f m=1}
C {lab_pin.sym} 1320.0 2030.0 0 0 {name=l257 lab=d3_p}
C {lab_pin.sym} 1320.0 2090.0 0 0 {name=l258 lab=gnd}
C {capa.sym} 1540 2060 0 0 {name=Cw_d3_n value=5f m=1}
C {lab_pin.sym} 1540.0 2030.0 0 0 {name=l259 lab=d3_n}
C {lab_pin.sym} 1540.0 2090.0 0 0 {name=l260 lab=gnd}
C {capa.sym} 1760 2060 0 0 {name=Cw_e2 value=2f m=1}
C {lab_pin.sym} 1760.0 2030.0 0 0 {name=l261 lab=e2}
C {lab_pin.sym} 1760.0 2090.0 0 0 {name=l262 lab=gnd}
C {capa.sym} 1980 2060 0 0 {name=Cw_t2 value=2f m=1}
C {lab_pin.sym} 1980.0 2030.0 0 0 {name=l263 lab=t2}
C {lab_pin.sym} 1980.0 2090.0 0 0 {name=l264 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 2280 0 0 {name=RL3P w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 2250.0 0 0 {name=l265 lab=vcc}
C {lab_pin.sym} 0.0 2310.0 0 0 {name=l266 lab=d4_p}
C {sg13g2_pr/rppd.sym} 220 2280 0 0 {name=RL3N w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 2250.0 0 0 {name=l267 lab=vcc}
C {lab_pin.sym} 220.0 2310.0 0 0 {name=l268 lab=d4_n}
C {sg13g2_pr/npn13G2.sym} 440 2280 0 0 {name=Q3P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 2250.0 0 1 {name=l269 lab=d4_n}
C {lab_pin.sym} 420.0 2280.0 0 0 {name=l270 lab=d3_p}
C {lab_pin.sym} 460.0 2310.0 0 1 {name=l271 lab=e3}
C {lab_pin.sym} 460.0 2280.0 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 2280 0 0 {name=Q3N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l273 lab=d4_p}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l274 lab=d3_n}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l275 lab=e3}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 2280 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 2250.0 0 1 {name=l277 lab=e3}
C {lab_pin.sym} 860.0 2280.0 0 0 {name=l278 lab=vcas}
C {lab_pin.sym} 900.0 2310.0 0 1 {name=l279 lab=t3}
C {lab_pin.sym} 900.0 2280.0 0 1 {name=l280 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2280 0 0 {name=MT3 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 2250.0 0 1 {name=l281 lab=t3}
C {lab_pin.sym} 1080.0 2280.0 0 0 {name=l282 lab=vbn}
C {lab_pin.sym} 1120.0 2310.0 0 1 {name=l283 lab=gnd}
C {lab_pin.sym} 1120.0 2280.0 0 1 {name=l284 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 2280 0 0 {name=CB30p model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 2250.0 0 0 {name=l285 lab=d4_p}
C {lab_pin.sym} 1320.0 2310.0 0 0 {name=l286 lab=x30p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2280 0 0 {name=MS30p w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 2250.0 0 1 {name=l287 lab=x30p}
C {lab_pin.sym} 1520.0 2280.0 0 0 {name=l288 lab=code0}
C {lab_pin.sym} 1560.0 2310.0 0 1 {name=l289 lab=gnd}
C {lab_pin.sym} 1560.0 2280.0 0 1 {name=l290 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 2280 0 0 {name=CB30n model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 2250.0 0 0 {name=l291 lab=d4_n}
C {lab_pin.sym} 1760.0 2310.0 0 0 {name=l292 lab=x30n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2280 0 0 {name=MS30n w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 2000.0 2250.0 0 1 {name=l293 lab=x30n}
C {lab_pin.sym} 1960.0 2280.0 0 0 {name=l294 lab=code0}
C {lab_pin.sym} 2000.0 2310.0 0 1 {name=l295 lab=gnd}
C {lab_pin.sym} 2000.0 2280.0 0 1 {name=l296 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2500 0 0 {name=CB31p model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l297 lab=d4_p}
C {lab_pin.sym} 0.0 2530.0 0 0 {name=l298 lab=x31p}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2500 0 0 {name=MS31p w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 240.0 2470.0 0 1 {name=l299 lab=x31p}
C {lab_pin.sym} 200.0 2500.0 0 0 {name=l300 lab=code1}
C {lab_pin.sym} 240.0 2530.0 0 1 {name=l301 lab=gnd}
C {lab_pin.sym} 240.0 2500.0 0 1 {name=l302 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 2500 0 0 {name=CB31n model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 2470.0 0 0 {name=l303 lab=d4_n}
C {lab_pin.sym} 440.0 2530.0 0 0 {name=l304 lab=x31n}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2500 0 0 {name=MS31n w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 680.0 2470.0 0 1 {name=l305 lab=x31n}
C {lab_pin.sym} 640.0 2500.0 0 0 {name=l306 lab=code1}
C {lab_pin.sym} 680.0 2530.0 0 1 {name=l307 lab=gnd}
C {lab_pin.sym} 680.0 2500.0 0 1 {name=l308 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 2500 0 0 {name=CB32p model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 2470.0 0 0 {name=l309 lab=d4_p}
C {lab_pin.sym} 880.0 2530.0 0 0 {name=l310 lab=x32p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2500 0 0 {name=MS32p w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1120.0 2470.0 0 1 {name=l311 lab=x32p}
C {lab_pin.sym} 1080.0 2500.0 0 0 {name=l312 lab=code2}
C {lab_pin.sym} 1120.0 2530.0 0 1 {name=l313 lab=gnd}
C {lab_pin.sym} 1120.0 2500.0 0 1 {name=l314 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 2500 0 0 {name=CB32n model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 2470.0 0 0 {name=l315 lab=d4_n}
C {lab_pin.sym} 1320.0 2530.0 0 0 {name=l316 lab=x32n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2500 0 0 {name=MS32n w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1560.0 2470.0 0 1 {name=l317 lab=x32n}
C {lab_pin.sym} 1520.0 2500.0 0 0 {name=l318 lab=code2}
C {lab_pin.sym} 1560.0 2530.0 0 1 {name=l319 lab=gnd}
C {lab_pin.sym} 1560.0 2500.0 0 1 {name=l320 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 2500 0 0 {name=CB33p model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 2470.0 0 0 {name=l321 lab=d4_p}
C {lab_pin.sym} 1760.0 2530.0 0 0 {name=l322 lab=x33p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2500 0 0 {name=MS33p w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 2000.0 2470.0 0 1 {name=l323 lab=x33p}
C {lab_pin.sym} 1960.0 2500.0 0 0 {name=l324 lab=code3}
C {lab_pin.sym} 2000.0 2530.0 0 1 {name=l325 lab=gnd}
C {lab_pin.sym} 2000.0 2500.0 0 1 {name=l326 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 2720 0 0 {name=CB33n model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 2690.0 0 0 {name=l327 lab=d4_n}
C {lab_pin.sym} 0.0 2750.0 0 0 {name=l328 lab=x33n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2720 0 0 {name=MS33n w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 240.0 2690.0 0 1 {name=l329 lab=x33n}
C {lab_pin.sym} 200.0 2720.0 0 0 {name=l330 lab=code3}
C {lab_pin.sym} 240.0 2750.0 0 1 {name=l331 lab=gnd}
C {lab_pin.sym} 240.0 2720.0 0 1 {name=l332 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 2720 0 0 {name=CB34p model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 2690.0 0 0 {name=l333 lab=d4_p}
C {lab_pin.sym} 440.0 2750.0 0 0 {name=l334 lab=x34p}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2720 0 0 {name=MS34p w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 680.0 2690.0 0 1 {name=l335 lab=x34p}
C {lab_pin.sym} 640.0 2720.0 0 0 {name=l336 lab=code4}
C {lab_pin.sym} 680.0 2750.0 0 1 {name=l337 lab=gnd}
C {lab_pin.sym} 680.0 2720.0 0 1 {name=l338 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 2720 0 0 {name=CB34n model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 2690.0 0 0 {name=l339 lab=d4_n}
C {lab_pin.sym} 880.0 2750.0 0 0 {name=l340 lab=x34n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2720 0 0 {name=MS34n w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1120.0 2690.0 0 1 {name=l341 lab=x34n}
C {lab_pin.sym} 1080.0 2720.0 0 0 {name=l342 lab=code4}
C {lab_pin.sym} 1120.0 2750.0 0 1 {name=l343 lab=gnd}
C {lab_pin.sym} 1120.0 2720.0 0 1 {name=l344 lab=gnd}
C {capa.sym} 1320 2720 0 0 {name=Cw_d4_p value=5f m=1}
C {lab_pin.sym} 1320.0 2690.0 0 0 {name=l345 lab=d4_p}
C {lab_pin.sym} 1320.0 2750.0 0 0 {name=l346 lab=gnd}
C {capa.sym} 1540 2720 0 0 {name=Cw_d4_n value=5f m=1}
C {lab_pin.sym} 1540.0 2690.0 0 0 {name=l347 lab=d4_n}
C {lab_pin.sym} 1540.0 2750.0 0 0 {name=l348 lab=gnd}
C {capa.sym} 1760 2720 0 0 {name=Cw_e3 value=2f m=1}
C {lab_pin.sym} 1760.0 2690.0 0 0 {name=l349 lab=e3}
C {lab_pin.sym} 1760.0 2750.0 0 0 {name=l350 lab=gnd}
C {capa.sym} 1980 2720 0 0 {name=Cw_t3 value=2f m=1}
C {lab_pin.sym} 1980.0 2690.0 0 0 {name=l351 lab=t3}
C {lab_pin.sym} 1980.0 2750.0 0 0 {name=l352 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 2940 0 0 {name=RL4P w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 2910.0 0 0 {name=l353 lab=vcc}
C {lab_pin.sym} 0.0 2970.0 0 0 {name=l354 lab=d5_p}
C {sg13g2_pr/rppd.sym} 220 2940 0 0 {name=RL4N w=2u l=2.45u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 2910.0 0 0 {name=l355 lab=vcc}
C {lab_pin.sym} 220.0 2970.0 0 0 {name=l356 lab=d5_n}
C {sg13g2_pr/npn13G2.sym} 440 2940 0 0 {name=Q4P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 2910.0 0 1 {name=l357 lab=d5_n}
C {lab_pin.sym} 420.0 2940.0 0 0 {name=l358 lab=d4_p}
C {lab_pin.sym} 460.0 2970.0 0 1 {name=l359 lab=e4}
C {lab_pin.sym} 460.0 2940.0 0 1 {name=l360 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 2940 0 0 {name=Q4N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 2910.0 0 1 {name=l361 lab=d5_p}
C {lab_pin.sym} 640.0 2940.0 0 0 {name=l362 lab=d4_n}
C {lab_pin.sym} 680.0 2970.0 0 1 {name=l363 lab=e4}
C {lab_pin.sym} 680.0 2940.0 0 1 {name=l364 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 2940 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 2910.0 0 1 {name=l365 lab=e4}
C {lab_pin.sym} 860.0 2940.0 0 0 {name=l366 lab=vcas}
C {lab_pin.sym} 900.0 2970.0 0 1 {name=l367 lab=t4}
C {lab_pin.sym} 900.0 2940.0 0 1 {name=l368 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2940 0 0 {name=MT4 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 2910.0 0 1 {name=l369 lab=t4}
C {lab_pin.sym} 1080.0 2940.0 0 0 {name=l370 lab=vbn}
C {lab_pin.sym} 1120.0 2970.0 0 1 {name=l371 lab=gnd}
C {lab_pin.sym} 1120.0 2940.0 0 1 {name=l372 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 2940 0 0 {name=CB40p model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 2910.0 0 0 {name=l373 lab=d5_p}
C {lab_pin.sym} 1320.0 2970.0 0 0 {name=l374 lab=x40p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2940 0 0 {name=MS40p w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1560.0 2910.0 0 1 {name=l375 lab=x40p}
C {lab_pin.sym} 1520.0 2940.0 0 0 {name=l376 lab=code0}
C {lab_pin.sym} 1560.0 2970.0 0 1 {name=l377 lab=gnd}
C {lab_pin.sym} 1560.0 2940.0 0 1 {name=l378 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 2940 0 0 {name=CB40n model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 2910.0 0 0 {name=l379 lab=d5_n}
C {lab_pin.sym} 1760.0 2970.0 0 0 {name=l380 lab=x40n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2940 0 0 {name=MS40n w=600n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 2000.0 2910.0 0 1 {name=l381 lab=x40n}
C {lab_pin.sym} 1960.0 2940.0 0 0 {name=l382 lab=code0}
C {lab_pin.sym} 2000.0 2970.0 0 1 {name=l383 lab=gnd}
C {lab_pin.sym} 2000.0 2940.0 0 1 {name=l384 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 3160 0 0 {name=CB41p model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 3130.0 0 0 {name=l385 lab=d5_p}
C {lab_pin.sym} 0.0 3190.0 0 0 {name=l386 lab=x41p}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3160 0 0 {name=MS41p w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 240.0 3130.0 0 1 {name=l387 lab=x41p}
C {lab_pin.sym} 200.0 3160.0 0 0 {name=l388 lab=code1}
C {lab_pin.sym} 240.0 3190.0 0 1 {name=l389 lab=gnd}
C {lab_pin.sym} 240.0 3160.0 0 1 {name=l390 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 3160 0 0 {name=CB41n model=cap_cmim w=1.62u l=1.62u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 3130.0 0 0 {name=l391 lab=d5_n}
C {lab_pin.sym} 440.0 3190.0 0 0 {name=l392 lab=x41n}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3160 0 0 {name=MS41n w=1.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=374f ad=374f ps=2.88u pd=2.88u"}
C {lab_pin.sym} 680.0 3130.0 0 1 {name=l393 lab=x41n}
C {lab_pin.sym} 640.0 3160.0 0 0 {name=l394 lab=code1}
C {lab_pin.sym} 680.0 3190.0 0 1 {name=l395 lab=gnd}
C {lab_pin.sym} 680.0 3160.0 0 1 {name=l396 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 3160 0 0 {name=CB42p model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 3130.0 0 0 {name=l397 lab=d5_p}
C {lab_pin.sym} 880.0 3190.0 0 0 {name=l398 lab=x42p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3160 0 0 {name=MS42p w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1120.0 3130.0 0 1 {name=l399 lab=x42p}
C {lab_pin.sym} 1080.0 3160.0 0 0 {name=l400 lab=code2}
C {lab_pin.sym} 1120.0 3190.0 0 1 {name=l401 lab=gnd}
C {lab_pin.sym} 1120.0 3160.0 0 1 {name=l402 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1320 3160 0 0 {name=CB42n model=cap_cmim w=2.31u l=2.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320.0 3130.0 0 0 {name=l403 lab=d5_n}
C {lab_pin.sym} 1320.0 3190.0 0 0 {name=l404 lab=x42n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 3160 0 0 {name=MS42n w=2.3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=782f ad=782f ps=5.28u pd=5.28u"}
C {lab_pin.sym} 1560.0 3130.0 0 1 {name=l405 lab=x42n}
C {lab_pin.sym} 1520.0 3160.0 0 0 {name=l406 lab=code2}
C {lab_pin.sym} 1560.0 3190.0 0 1 {name=l407 lab=gnd}
C {lab_pin.sym} 1560.0 3160.0 0 1 {name=l408 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1760 3160 0 0 {name=CB43p model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 1760.0 3130.0 0 0 {name=l409 lab=d5_p}
C {lab_pin.sym} 1760.0 3190.0 0 0 {name=l410 lab=x43p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 3160 0 0 {name=MS43p w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 2000.0 3130.0 0 1 {name=l411 lab=x43p}
C {lab_pin.sym} 1960.0 3160.0 0 0 {name=l412 lab=code3}
C {lab_pin.sym} 2000.0 3190.0 0 1 {name=l413 lab=gnd}
C {lab_pin.sym} 2000.0 3160.0 0 1 {name=l414 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 3380 0 0 {name=CB43n model=cap_cmim w=3.29u l=3.29u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 3350.0 0 0 {name=l415 lab=d5_n}
C {lab_pin.sym} 0.0 3410.0 0 0 {name=l416 lab=x43n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3380 0 0 {name=MS43n w=4.5u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 240.0 3350.0 0 1 {name=l417 lab=x43n}
C {lab_pin.sym} 200.0 3380.0 0 0 {name=l418 lab=code3}
C {lab_pin.sym} 240.0 3410.0 0 1 {name=l419 lab=gnd}
C {lab_pin.sym} 240.0 3380.0 0 1 {name=l420 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 440 3380 0 0 {name=CB44p model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 3350.0 0 0 {name=l421 lab=d5_p}
C {lab_pin.sym} 440.0 3410.0 0 0 {name=l422 lab=x44p}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3380 0 0 {name=MS44p w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 680.0 3350.0 0 1 {name=l423 lab=x44p}
C {lab_pin.sym} 640.0 3380.0 0 0 {name=l424 lab=code4}
C {lab_pin.sym} 680.0 3410.0 0 1 {name=l425 lab=gnd}
C {lab_pin.sym} 680.0 3380.0 0 1 {name=l426 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 3380 0 0 {name=CB44n model=cap_cmim w=4.68u l=4.68u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 3350.0 0 0 {name=l427 lab=d5_n}
C {lab_pin.sym} 880.0 3410.0 0 0 {name=l428 lab=x44n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3380 0 0 {name=MS44n w=9.1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.094p ad=3.094p ps=18.88u pd=18.88u"}
C {lab_pin.sym} 1120.0 3350.0 0 1 {name=l429 lab=x44n}
C {lab_pin.sym} 1080.0 3380.0 0 0 {name=l430 lab=code4}
C {lab_pin.sym} 1120.0 3410.0 0 1 {name=l431 lab=gnd}
C {lab_pin.sym} 1120.0 3380.0 0 1 {name=l432 lab=gnd}
C {capa.sym} 1320 3380 0 0 {name=Cw_d5_p value=5f m=1}
C {lab_pin.sym} 1320.0 3350.0 0 0 {name=l433 lab=d5_p}
C {lab_pin.sym} 1320.0 3410.0 0 0 {name=l434 lab=gnd}
C {capa.sym} 1540 3380 0 0 {name=Cw_d5_n value=5f m=1}
C {lab_pin.sym} 1540.0 3350.0 0 0 {name=l435 lab=d5_n}
C {lab_pin.sym} 1540.0 3410.0 0 0 {name=l436 lab=gnd}
C {capa.sym} 1760 3380 0 0 {name=Cw_e4 value=2f m=1}
C {lab_pin.sym} 1760.0 3350.0 0 0 {name=l437 lab=e4}
C {lab_pin.sym} 1760.0 3410.0 0 0 {name=l438 lab=gnd}
C {capa.sym} 1980 3380 0 0 {name=Cw_t4 value=2f m=1}
C {lab_pin.sym} 1980.0 3350.0 0 0 {name=l439 lab=t4}
C {lab_pin.sym} 1980.0 3410.0 0 0 {name=l440 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 3600 0 0 {name=RL5P w=2u l=1.75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 3570.0 0 0 {name=l441 lab=vcc}
C {lab_pin.sym} 0.0 3630.0 0 0 {name=l442 lab=out_p}
T {250 ohm, cml swing at the output} -40 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 3600 0 0 {name=RL5N w=2u l=1.75u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 3570.0 0 0 {name=l443 lab=vcc}
C {lab_pin.sym} 220.0 3630.0 0 0 {name=l444 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 440 3600 0 0 {name=Q5P model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 3570.0 0 1 {name=l445 lab=out_n}
C {lab_pin.sym} 420.0 3600.0 0 0 {name=l446 lab=d5_p}
C {lab_pin.sym} 460.0 3630.0 0 1 {name=l447 lab=e5}
C {lab_pin.sym} 460.0 3600.0 0 1 {name=l448 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 3600 0 0 {name=Q5N model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 3570.0 0 1 {name=l449 lab=out_p}
C {lab_pin.sym} 640.0 3600.0 0 0 {name=l450 lab=d5_n}
C {lab_pin.sym} 680.0 3630.0 0 1 {name=l451 lab=e5}
C {lab_pin.sym} 680.0 3600.0 0 1 {name=l452 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 3600 0 0 {name=QC5 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 900.0 3570.0 0 1 {name=l453 lab=e5}
C {lab_pin.sym} 860.0 3600.0 0 0 {name=l454 lab=vcas}
C {lab_pin.sym} 900.0 3630.0 0 1 {name=l455 lab=t5}
C {lab_pin.sym} 900.0 3600.0 0 1 {name=l456 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3600 0 0 {name=MT5 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 3570.0 0 1 {name=l457 lab=t5}
C {lab_pin.sym} 1080.0 3600.0 0 0 {name=l458 lab=vbn}
C {lab_pin.sym} 1120.0 3630.0 0 1 {name=l459 lab=gnd}
C {lab_pin.sym} 1120.0 3600.0 0 1 {name=l460 lab=gnd}
C {capa.sym} 1320 3600 0 0 {name=Cw_out_p value=5f m=1}
C {lab_pin.sym} 1320.0 3570.0 0 0 {name=l461 lab=out_p}
C {lab_pin.sym} 1320.0 3630.0 0 0 {name=l462 lab=gnd}
C {capa.sym} 1540 3600 0 0 {name=Cw_out_n value=5f m=1}
C {lab_pin.sym} 1540.0 3570.0 0 0 {name=l463 lab=out_n}
C {lab_pin.sym} 1540.0 3630.0 0 0 {name=l464 lab=gnd}
C {capa.sym} 1760 3600 0 0 {name=Cw_e5 value=2f m=1}
C {lab_pin.sym} 1760.0 3570.0 0 0 {name=l465 lab=e5}
C {lab_pin.sym} 1760.0 3630.0 0 0 {name=l466 lab=gnd}
C {capa.sym} 1980 3600 0 0 {name=Cw_t5 value=2f m=1}
C {lab_pin.sym} 1980.0 3570.0 0 0 {name=l467 lab=t5}
C {lab_pin.sym} 1980.0 3630.0 0 0 {name=l468 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 3820 0 0 {name=RB1 w=1000n l=46u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 3790.0 0 0 {name=l469 lab=vcc}
C {lab_pin.sym} 0.0 3850.0 0 0 {name=l470 lab=vcas}
T {about 12k, 100 uA} -40 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 3820 0 0 {name=RB2 w=1000n l=17u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 3790.0 0 0 {name=l471 lab=vcas}
C {lab_pin.sym} 220.0 3850.0 0 0 {name=l472 lab=vd}
T {sets the tail drains near 0.4 V} 180 3865 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 3820 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 3790.0 0 1 {name=l473 lab=vd}
C {lab_pin.sym} 420.0 3820.0 0 0 {name=l474 lab=vd}
C {lab_pin.sym} 460.0 3850.0 0 1 {name=l475 lab=gnd}
C {lab_pin.sym} 460.0 3820.0 0 1 {name=l476 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 660 3820 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 660.0 3790.0 0 0 {name=l477 lab=vcas}
C {lab_pin.sym} 660.0 3850.0 0 0 {name=l478 lab=gnd}
C {capa.sym} 880 3820 0 0 {name=Cw_vcas value=10f m=1}
C {lab_pin.sym} 880.0 3790.0 0 0 {name=l479 lab=vcas}
C {lab_pin.sym} 880.0 3850.0 0 0 {name=l480 lab=gnd}
T {the last stage carries no bank, so the output keeps its swing at the longest code} 0 60 0 0 0.2 0.2 {}
