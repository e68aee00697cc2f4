v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 30 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk4}
C {opin.sym} -150 90 0 0 {name=p4 lab=q0}
C {opin.sym} -150 120 0 0 {name=p5 lab=q1}
C {opin.sym} -150 150 0 0 {name=p6 lab=q2}
C {opin.sym} -150 180 0 0 {name=p7 lab=q3}
C {iopin.sym} -150 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -150 240 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPc1 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MNc1 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPc2 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MNc2 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=MPc3 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l17 lab=clk4b}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=clk4}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNc3 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=clk4b}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=clk4}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=MPc4 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l25 lab=ck4}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=clk4b}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=MNc4 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l29 lab=ck4}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l30 lab=clk4b}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Ms01 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l33 lab=p1_s0}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=d}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=vdd}
T {shift register, newest bit in s0} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=Ms02 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l37 lab=x_s0}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l39 lab=p1_s0}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=Ms03 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l41 lab=x_s0}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l42 lab=d}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=Ms04 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l45 lab=y_s0}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=Ms05 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l49 lab=y_s0}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l50 lab=x_s0}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l51 lab=n2_s0}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=Ms06 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l53 lab=n2_s0}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 520 0 0 {name=Ms07 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l57 lab=qb_s0}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l58 lab=y_s0}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=Ms08 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l61 lab=qb_s0}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l62 lab=ck}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l63 lab=n3_s0}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=Ms09 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l65 lab=n3_s0}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l66 lab=y_s0}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 740 0 0 {name=MPs0q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l69 lab=s0}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l70 lab=qb_s0}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=MNs0q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l73 lab=s0}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l74 lab=qb_s0}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 740 0 0 {name=Ms11 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l77 lab=p1_s1}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l78 lab=s0}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 740 0 0 {name=Ms12 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l81 lab=x_s1}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l83 lab=p1_s1}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=Ms13 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l85 lab=x_s1}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l86 lab=s0}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 740 0 0 {name=Ms14 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l89 lab=y_s1}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l90 lab=ck}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 740 0 0 {name=Ms15 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l93 lab=y_s1}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l94 lab=x_s1}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l95 lab=n2_s1}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Ms16 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l97 lab=n2_s1}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l98 lab=ck}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=Ms17 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l101 lab=qb_s1}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l102 lab=y_s1}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=Ms18 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l105 lab=qb_s1}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l106 lab=ck}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l107 lab=n3_s1}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=Ms19 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l109 lab=n3_s1}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l110 lab=y_s1}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPs1q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l113 lab=s1}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l114 lab=qb_s1}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNs1q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l117 lab=s1}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l118 lab=qb_s1}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=Ms21 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l121 lab=p1_s2}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l122 lab=s1}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 0 {name=Ms22 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l125 lab=x_s2}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l126 lab=ck}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l127 lab=p1_s2}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=Ms23 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l129 lab=x_s2}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l130 lab=s1}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1180 0 0 {name=Ms24 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l133 lab=y_s2}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l134 lab=ck}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1180 0 0 {name=Ms25 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l137 lab=y_s2}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l138 lab=x_s2}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l139 lab=n2_s2}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1180 0 0 {name=Ms26 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l141 lab=n2_s2}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1180 0 0 {name=Ms27 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l145 lab=qb_s2}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l146 lab=y_s2}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=Ms28 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l149 lab=qb_s2}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l150 lab=ck}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l151 lab=n3_s2}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=Ms29 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l153 lab=n3_s2}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l154 lab=y_s2}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1180 0 0 {name=MPs2q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l157 lab=s2}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l158 lab=qb_s2}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNs2q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l161 lab=s2}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l162 lab=qb_s2}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l163 lab=gnd}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=Ms31 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l165 lab=p1_s3}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l166 lab=s2}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1400 0 0 {name=Ms32 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l169 lab=x_s3}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l170 lab=ck}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l171 lab=p1_s3}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=Ms33 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l173 lab=x_s3}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l174 lab=s2}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l175 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=Ms34 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l177 lab=y_s3}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l178 lab=ck}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=Ms35 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l181 lab=y_s3}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l182 lab=x_s3}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l183 lab=n2_s3}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=Ms36 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l185 lab=n2_s3}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l187 lab=gnd}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1400 0 0 {name=Ms37 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l189 lab=qb_s3}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l190 lab=y_s3}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=Ms38 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l193 lab=qb_s3}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l194 lab=ck}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l195 lab=n3_s3}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1620 0 0 {name=Ms39 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l197 lab=n3_s3}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l198 lab=y_s3}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1620 0 0 {name=MPs3q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l201 lab=s3}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l202 lab=qb_s3}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=MNs3q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l205 lab=s3}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l206 lab=qb_s3}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l207 lab=gnd}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1620 0 0 {name=Ml01 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1650.0 0 1 {name=l209 lab=p1_l0}
C {lab_pin.sym} 860.0 1620.0 0 0 {name=l210 lab=s3}
C {lab_pin.sym} 900.0 1590.0 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 900.0 1620.0 0 1 {name=l212 lab=vdd}
T {q0 takes the oldest of the four bits} 840 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1620 0 0 {name=Ml02 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l213 lab=x_l0}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l214 lab=ck4}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l215 lab=p1_l0}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1620 0 0 {name=Ml03 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l217 lab=x_l0}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l218 lab=s3}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1620 0 0 {name=Ml04 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1650.0 0 1 {name=l221 lab=y_l0}
C {lab_pin.sym} 1520.0 1620.0 0 0 {name=l222 lab=ck4}
C {lab_pin.sym} 1560.0 1590.0 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1560.0 1620.0 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=Ml05 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l225 lab=y_l0}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l226 lab=x_l0}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l227 lab=n2_l0}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l228 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1840 0 0 {name=Ml06 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l229 lab=n2_l0}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l230 lab=ck4}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l231 lab=gnd}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1840 0 0 {name=Ml07 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l233 lab=qb_l0}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l234 lab=y_l0}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1840 0 0 {name=Ml08 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l237 lab=qb_l0}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l238 lab=ck4}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l239 lab=n3_l0}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l240 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1840 0 0 {name=Ml09 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l241 lab=n3_l0}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l242 lab=y_l0}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l243 lab=gnd}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1840 0 0 {name=MPl0q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l245 lab=q0}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l246 lab=qb_l0}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1840 0 0 {name=MNl0q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1810.0 0 1 {name=l249 lab=q0}
C {lab_pin.sym} 1300.0 1840.0 0 0 {name=l250 lab=qb_l0}
C {lab_pin.sym} 1340.0 1870.0 0 1 {name=l251 lab=gnd}
C {lab_pin.sym} 1340.0 1840.0 0 1 {name=l252 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1840 0 0 {name=Ml11 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1870.0 0 1 {name=l253 lab=p1_l1}
C {lab_pin.sym} 1520.0 1840.0 0 0 {name=l254 lab=s2}
C {lab_pin.sym} 1560.0 1810.0 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1560.0 1840.0 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=Ml12 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l257 lab=x_l1}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l258 lab=ck4}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l259 lab=p1_l1}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2060 0 0 {name=Ml13 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l261 lab=x_l1}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l262 lab=s2}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l263 lab=gnd}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l264 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2060 0 0 {name=Ml14 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2090.0 0 1 {name=l265 lab=y_l1}
C {lab_pin.sym} 420.0 2060.0 0 0 {name=l266 lab=ck4}
C {lab_pin.sym} 460.0 2030.0 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 460.0 2060.0 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2060 0 0 {name=Ml15 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l269 lab=y_l1}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l270 lab=x_l1}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l271 lab=n2_l1}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2060 0 0 {name=Ml16 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 2030.0 0 1 {name=l273 lab=n2_l1}
C {lab_pin.sym} 860.0 2060.0 0 0 {name=l274 lab=ck4}
C {lab_pin.sym} 900.0 2090.0 0 1 {name=l275 lab=gnd}
C {lab_pin.sym} 900.0 2060.0 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2060 0 0 {name=Ml17 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l277 lab=qb_l1}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l278 lab=y_l1}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2060 0 0 {name=Ml18 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 2030.0 0 1 {name=l281 lab=qb_l1}
C {lab_pin.sym} 1300.0 2060.0 0 0 {name=l282 lab=ck4}
C {lab_pin.sym} 1340.0 2090.0 0 1 {name=l283 lab=n3_l1}
C {lab_pin.sym} 1340.0 2060.0 0 1 {name=l284 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2060 0 0 {name=Ml19 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2030.0 0 1 {name=l285 lab=n3_l1}
C {lab_pin.sym} 1520.0 2060.0 0 0 {name=l286 lab=y_l1}
C {lab_pin.sym} 1560.0 2090.0 0 1 {name=l287 lab=gnd}
C {lab_pin.sym} 1560.0 2060.0 0 1 {name=l288 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=MPl1q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l289 lab=q1}
C {lab_pin.sym} -20.0 2280.0 0 0 {name=l290 lab=qb_l1}
C {lab_pin.sym} 20.0 2250.0 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20.0 2280.0 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2280 0 0 {name=MNl1q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 2250.0 0 1 {name=l293 lab=q1}
C {lab_pin.sym} 200.0 2280.0 0 0 {name=l294 lab=qb_l1}
C {lab_pin.sym} 240.0 2310.0 0 1 {name=l295 lab=gnd}
C {lab_pin.sym} 240.0 2280.0 0 1 {name=l296 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2280 0 0 {name=Ml21 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2310.0 0 1 {name=l297 lab=p1_l2}
C {lab_pin.sym} 420.0 2280.0 0 0 {name=l298 lab=s1}
C {lab_pin.sym} 460.0 2250.0 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 460.0 2280.0 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2280 0 0 {name=Ml22 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l301 lab=x_l2}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l302 lab=ck4}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l303 lab=p1_l2}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2280 0 0 {name=Ml23 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 2250.0 0 1 {name=l305 lab=x_l2}
C {lab_pin.sym} 860.0 2280.0 0 0 {name=l306 lab=s1}
C {lab_pin.sym} 900.0 2310.0 0 1 {name=l307 lab=gnd}
C {lab_pin.sym} 900.0 2280.0 0 1 {name=l308 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2280 0 0 {name=Ml24 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2310.0 0 1 {name=l309 lab=y_l2}
C {lab_pin.sym} 1080.0 2280.0 0 0 {name=l310 lab=ck4}
C {lab_pin.sym} 1120.0 2250.0 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1120.0 2280.0 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2280 0 0 {name=Ml25 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 2250.0 0 1 {name=l313 lab=y_l2}
C {lab_pin.sym} 1300.0 2280.0 0 0 {name=l314 lab=x_l2}
C {lab_pin.sym} 1340.0 2310.0 0 1 {name=l315 lab=n2_l2}
C {lab_pin.sym} 1340.0 2280.0 0 1 {name=l316 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2280 0 0 {name=Ml26 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2250.0 0 1 {name=l317 lab=n2_l2}
C {lab_pin.sym} 1520.0 2280.0 0 0 {name=l318 lab=ck4}
C {lab_pin.sym} 1560.0 2310.0 0 1 {name=l319 lab=gnd}
C {lab_pin.sym} 1560.0 2280.0 0 1 {name=l320 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=Ml27 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2530.0 0 1 {name=l321 lab=qb_l2}
C {lab_pin.sym} -20.0 2500.0 0 0 {name=l322 lab=y_l2}
C {lab_pin.sym} 20.0 2470.0 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 20.0 2500.0 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2500 0 0 {name=Ml28 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2470.0 0 1 {name=l325 lab=qb_l2}
C {lab_pin.sym} 200.0 2500.0 0 0 {name=l326 lab=ck4}
C {lab_pin.sym} 240.0 2530.0 0 1 {name=l327 lab=n3_l2}
C {lab_pin.sym} 240.0 2500.0 0 1 {name=l328 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2500 0 0 {name=Ml29 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2470.0 0 1 {name=l329 lab=n3_l2}
C {lab_pin.sym} 420.0 2500.0 0 0 {name=l330 lab=y_l2}
C {lab_pin.sym} 460.0 2530.0 0 1 {name=l331 lab=gnd}
C {lab_pin.sym} 460.0 2500.0 0 1 {name=l332 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2500 0 0 {name=MPl2q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2530.0 0 1 {name=l333 lab=q2}
C {lab_pin.sym} 640.0 2500.0 0 0 {name=l334 lab=qb_l2}
C {lab_pin.sym} 680.0 2470.0 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 680.0 2500.0 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2500 0 0 {name=MNl2q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 2470.0 0 1 {name=l337 lab=q2}
C {lab_pin.sym} 860.0 2500.0 0 0 {name=l338 lab=qb_l2}
C {lab_pin.sym} 900.0 2530.0 0 1 {name=l339 lab=gnd}
C {lab_pin.sym} 900.0 2500.0 0 1 {name=l340 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2500 0 0 {name=Ml31 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2530.0 0 1 {name=l341 lab=p1_l3}
C {lab_pin.sym} 1080.0 2500.0 0 0 {name=l342 lab=s0}
C {lab_pin.sym} 1120.0 2470.0 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 1120.0 2500.0 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2500 0 0 {name=Ml32 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 2530.0 0 1 {name=l345 lab=x_l3}
C {lab_pin.sym} 1300.0 2500.0 0 0 {name=l346 lab=ck4}
C {lab_pin.sym} 1340.0 2470.0 0 1 {name=l347 lab=p1_l3}
C {lab_pin.sym} 1340.0 2500.0 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2500 0 0 {name=Ml33 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 2470.0 0 1 {name=l349 lab=x_l3}
C {lab_pin.sym} 1520.0 2500.0 0 0 {name=l350 lab=s0}
C {lab_pin.sym} 1560.0 2530.0 0 1 {name=l351 lab=gnd}
C {lab_pin.sym} 1560.0 2500.0 0 1 {name=l352 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=Ml34 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2750.0 0 1 {name=l353 lab=y_l3}
C {lab_pin.sym} -20.0 2720.0 0 0 {name=l354 lab=ck4}
C {lab_pin.sym} 20.0 2690.0 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 20.0 2720.0 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2720 0 0 {name=Ml35 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2690.0 0 1 {name=l357 lab=y_l3}
C {lab_pin.sym} 200.0 2720.0 0 0 {name=l358 lab=x_l3}
C {lab_pin.sym} 240.0 2750.0 0 1 {name=l359 lab=n2_l3}
C {lab_pin.sym} 240.0 2720.0 0 1 {name=l360 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2720 0 0 {name=Ml36 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2690.0 0 1 {name=l361 lab=n2_l3}
C {lab_pin.sym} 420.0 2720.0 0 0 {name=l362 lab=ck4}
C {lab_pin.sym} 460.0 2750.0 0 1 {name=l363 lab=gnd}
C {lab_pin.sym} 460.0 2720.0 0 1 {name=l364 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2720 0 0 {name=Ml37 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2750.0 0 1 {name=l365 lab=qb_l3}
C {lab_pin.sym} 640.0 2720.0 0 0 {name=l366 lab=y_l3}
C {lab_pin.sym} 680.0 2690.0 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 680.0 2720.0 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2720 0 0 {name=Ml38 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 2690.0 0 1 {name=l369 lab=qb_l3}
C {lab_pin.sym} 860.0 2720.0 0 0 {name=l370 lab=ck4}
C {lab_pin.sym} 900.0 2750.0 0 1 {name=l371 lab=n3_l3}
C {lab_pin.sym} 900.0 2720.0 0 1 {name=l372 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2720 0 0 {name=Ml39 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2690.0 0 1 {name=l373 lab=n3_l3}
C {lab_pin.sym} 1080.0 2720.0 0 0 {name=l374 lab=y_l3}
C {lab_pin.sym} 1120.0 2750.0 0 1 {name=l375 lab=gnd}
C {lab_pin.sym} 1120.0 2720.0 0 1 {name=l376 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2720 0 0 {name=MPl3q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 2750.0 0 1 {name=l377 lab=q3}
C {lab_pin.sym} 1300.0 2720.0 0 0 {name=l378 lab=qb_l3}
C {lab_pin.sym} 1340.0 2690.0 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 1340.0 2720.0 0 1 {name=l380 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2720 0 0 {name=MNl3q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 2690.0 0 1 {name=l381 lab=q3}
C {lab_pin.sym} 1520.0 2720.0 0 0 {name=l382 lab=qb_l3}
C {lab_pin.sym} 1560.0 2750.0 0 1 {name=l383 lab=gnd}
C {lab_pin.sym} 1560.0 2720.0 0 1 {name=l384 lab=gnd}
C {capa.sym} 0 2940 0 0 {name=Cw_ck value=4f m=1}
C {lab_pin.sym} 0.0 2910.0 0 0 {name=l385 lab=ck}
C {lab_pin.sym} 0.0 2970.0 0 0 {name=l386 lab=gnd}
C {capa.sym} 220 2940 0 0 {name=Cw_ck4 value=4f m=1}
C {lab_pin.sym} 220.0 2910.0 0 0 {name=l387 lab=ck4}
C {lab_pin.sym} 220.0 2970.0 0 0 {name=l388 lab=gnd}
C {capa.sym} 440 2940 0 0 {name=Cw_s0 value=1f m=1}
C {lab_pin.sym} 440.0 2910.0 0 0 {name=l389 lab=s0}
C {lab_pin.sym} 440.0 2970.0 0 0 {name=l390 lab=gnd}
C {capa.sym} 660 2940 0 0 {name=Cw_s1 value=1f m=1}
C {lab_pin.sym} 660.0 2910.0 0 0 {name=l391 lab=s1}
C {lab_pin.sym} 660.0 2970.0 0 0 {name=l392 lab=gnd}
C {capa.sym} 880 2940 0 0 {name=Cw_s2 value=1f m=1}
C {lab_pin.sym} 880.0 2910.0 0 0 {name=l393 lab=s2}
C {lab_pin.sym} 880.0 2970.0 0 0 {name=l394 lab=gnd}
C {capa.sym} 1100 2940 0 0 {name=Cw_s3 value=1f m=1}
C {lab_pin.sym} 1100.0 2910.0 0 0 {name=l395 lab=s3}
C {lab_pin.sym} 1100.0 2970.0 0 0 {name=l396 lab=gnd}
