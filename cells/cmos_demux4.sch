v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 30 0 0 {name=p2 lab=window0}
C {ipin.sym} -300 60 0 0 {name=p3 lab=window0_n}
C {ipin.sym} -300 90 0 0 {name=p4 lab=window1}
C {ipin.sym} -300 120 0 0 {name=p5 lab=window1_n}
C {ipin.sym} -300 150 0 0 {name=p6 lab=window2}
C {ipin.sym} -300 180 0 0 {name=p7 lab=window2_n}
C {ipin.sym} -300 210 0 0 {name=p8 lab=window3}
C {ipin.sym} -300 240 0 0 {name=p9 lab=window3_n}
C {opin.sym} -150 270 0 0 {name=p10 lab=q0}
C {opin.sym} -150 300 0 0 {name=p11 lab=q1}
C {opin.sym} -150 330 0 0 {name=p12 lab=q2}
C {opin.sym} -150 360 0 0 {name=p13 lab=q3}
C {iopin.sym} -150 390 0 0 {name=p14 lab=vdd}
C {iopin.sym} -150 420 0 0 {name=p15 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPd w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=d_n}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
T {q2 and q3 pass one inverting latch, so they take d_n} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MNd w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=d_n}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPdp w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=d_n}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l11 lab=d_p}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
T {q0 and q1 pass two, the pair also delays the data to meet the divider's delay} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MNdp w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=d_p}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=d_n}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MNxc0 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l17 lab=c0}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=window0}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l19 lab=d_p}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=gnd}
T {capture latches, each closes on the edge that ends its window} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MPxc0 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=d_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=window0_n}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=c0}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=MPc0 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=c0}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=r0}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNc0 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l29 lab=r0}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l30 lab=c0}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=MNxc1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l33 lab=c1}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l34 lab=window1}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l35 lab=d_p}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l36 lab=gnd}
T {small gates, each window line carries eight to 24} 180 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=MPxc1 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l37 lab=d_p}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l38 lab=window1_n}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l39 lab=c1}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=MPc1 w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l42 lab=c1}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l43 lab=r1}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MNc1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l45 lab=r1}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l46 lab=c1}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MNxc2 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l49 lab=c2}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l50 lab=window2}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l51 lab=d_n}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 520 0 0 {name=MPxc2 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l53 lab=d_n}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l54 lab=window2_n}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l55 lab=c2}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MPc2 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l58 lab=c2}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l59 lab=q2}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l60 lab=vdd}
T {sized for the bus line} -40 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 740 0 0 {name=MNc2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l61 lab=q2}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l62 lab=c2}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=MNxc3 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l65 lab=c3}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l66 lab=window3}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l67 lab=d_n}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 740 0 0 {name=MPxc3 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l69 lab=d_n}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l70 lab=window3_n}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l71 lab=c3}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 740 0 0 {name=MPc3 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l74 lab=c3}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l75 lab=q3}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MNc3 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l77 lab=q3}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l78 lab=c3}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=MNxl0 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l81 lab=l0}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l82 lab=window2}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l83 lab=r0}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l84 lab=gnd}
T {q0 and q1 move to the bus in window 2, beside the capture of q2} 1280 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPxl0 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l85 lab=r0}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l86 lab=window2_n}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l87 lab=l0}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=MPl0 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l90 lab=l0}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l91 lab=q0}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MNl0 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l93 lab=q0}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l94 lab=l0}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MNxl1 w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l97 lab=l1}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l98 lab=window2}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l99 lab=r1}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPxl1 w=300n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l101 lab=r1}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l102 lab=window2_n}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l103 lab=l1}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MPl1 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l106 lab=l1}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l107 lab=q1}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MNl1 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l109 lab=q1}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l110 lab=l1}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l112 lab=gnd}
C {capa.sym} 0 1180 0 0 {name=Cw_d_n value=1f m=1}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l113 lab=d_n}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l114 lab=gnd}
C {capa.sym} 220 1180 0 0 {name=Cw_d_p value=1f m=1}
C {lab_pin.sym} 220.0 1150.0 0 0 {name=l115 lab=d_p}
C {lab_pin.sym} 220.0 1210.0 0 0 {name=l116 lab=gnd}
C {capa.sym} 440 1180 0 0 {name=Cw_c0 value=1f m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l117 lab=c0}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l118 lab=gnd}
C {capa.sym} 660 1180 0 0 {name=Cw_c1 value=1f m=1}
C {lab_pin.sym} 660.0 1150.0 0 0 {name=l119 lab=c1}
C {lab_pin.sym} 660.0 1210.0 0 0 {name=l120 lab=gnd}
C {capa.sym} 880 1180 0 0 {name=Cw_c2 value=1f m=1}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l121 lab=c2}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l122 lab=gnd}
C {capa.sym} 1100 1180 0 0 {name=Cw_c3 value=1f m=1}
C {lab_pin.sym} 1100.0 1150.0 0 0 {name=l123 lab=c3}
C {lab_pin.sym} 1100.0 1210.0 0 0 {name=l124 lab=gnd}
C {capa.sym} 1320 1180 0 0 {name=Cw_r0 value=1f m=1}
C {lab_pin.sym} 1320.0 1150.0 0 0 {name=l125 lab=r0}
C {lab_pin.sym} 1320.0 1210.0 0 0 {name=l126 lab=gnd}
C {capa.sym} 0 1400 0 0 {name=Cw_r1 value=1f m=1}
C {lab_pin.sym} 0.0 1370.0 0 0 {name=l127 lab=r1}
C {lab_pin.sym} 0.0 1430.0 0 0 {name=l128 lab=gnd}
C {capa.sym} 220 1400 0 0 {name=Cw_l0 value=1f m=1}
C {lab_pin.sym} 220.0 1370.0 0 0 {name=l129 lab=l0}
C {lab_pin.sym} 220.0 1430.0 0 0 {name=l130 lab=gnd}
C {capa.sym} 440 1400 0 0 {name=Cw_l1 value=1f m=1}
C {lab_pin.sym} 440.0 1370.0 0 0 {name=l131 lab=l1}
C {lab_pin.sym} 440.0 1430.0 0 0 {name=l132 lab=gnd}
