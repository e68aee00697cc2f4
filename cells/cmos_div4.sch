v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 30 0 0 {name=p2 lab=pd}
C {opin.sym} -150 60 0 0 {name=p3 lab=clk4}
C {opin.sym} -150 90 0 0 {name=p4 lab=gray0}
C {opin.sym} -150 120 0 0 {name=p5 lab=gray1}
C {iopin.sym} -150 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -150 180 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPc1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
T {counts on the falling clk edge, so clk4 rises between shifts} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MNc1 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPp1 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=pdb}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MNp1 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=pdb}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=Mh11 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l17 lab=p1_h1}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=vdd}
T {pd sets the hold pair at once, it clears on the second edge} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=Mh12 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l21 lab=x_h1}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=ckb}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l23 lab=p1_h1}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=Mh13 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=x_h1}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 300 0 0 {name=Mh14 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l29 lab=y_h1}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mh15 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l33 lab=y_h1}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=x_h1}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l35 lab=n2_h1}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=Mh16 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l37 lab=n2_h1}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=Mh1s1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l41 lab=p4_h1}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=Mh1s2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l45 lab=qb_h1}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 520 0 0 {name=Mh17 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l49 lab=qb_h1}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l50 lab=y_h1}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l51 lab=p4_h1}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=Mh18 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l53 lab=qb_h1}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l55 lab=n3_h1}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=Mh19 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l57 lab=n3_h1}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l58 lab=y_h1}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 520 0 0 {name=MPh1q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l61 lab=hold1}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l62 lab=qb_h1}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MNh1q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l65 lab=hold1}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l66 lab=qb_h1}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 740 0 0 {name=Mh21 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l69 lab=p1_h2}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l70 lab=hold1}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 740 0 0 {name=Mh22 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l73 lab=x_h2}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l75 lab=p1_h2}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=Mh23 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l77 lab=x_h2}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l78 lab=hold1}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 740 0 0 {name=Mh24 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l81 lab=y_h2}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=Mh25 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l85 lab=y_h2}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l86 lab=x_h2}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l87 lab=n2_h2}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=Mh26 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l89 lab=n2_h2}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l91 lab=gnd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 740 0 0 {name=Mh2s1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l93 lab=p4_h2}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mh2s2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l97 lab=qb_h2}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=Mh27 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l101 lab=qb_h2}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l102 lab=y_h2}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l103 lab=p4_h2}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=Mh28 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l105 lab=qb_h2}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l106 lab=ckb}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l107 lab=n3_h2}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=Mh29 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l109 lab=n3_h2}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l110 lab=y_h2}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPh2q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l113 lab=hold}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l114 lab=qb_h2}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNh2q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l117 lab=hold}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l118 lab=qb_h2}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MPn0a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l121 lab=n_n0}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l122 lab=g1}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 0 {name=MPn0b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l125 lab=d0}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l126 lab=hold}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l127 lab=n_n0}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MNn0a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l129 lab=d0}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l130 lab=g1}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1180 0 0 {name=MNn0b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l133 lab=d0}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l134 lab=hold}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1180 0 0 {name=MPi0 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l137 lab=g0b}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l138 lab=g0}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1180 0 0 {name=MNi0 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l141 lab=g0b}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l142 lab=g0}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l143 lab=gnd}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1180 0 0 {name=MPn1a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l145 lab=n_n1}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l146 lab=g0b}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=MPn1b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l149 lab=d1}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l151 lab=n_n1}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=MNn1a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l153 lab=d1}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l154 lab=g0b}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=MNn1b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l157 lab=d1}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l158 lab=hold}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=Mg01 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l161 lab=p1_g0}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l162 lab=d0}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l164 lab=vdd}
T {two-bit johnson count, 00 01 11 10} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=Mg02 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l165 lab=x_g0}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l166 lab=ckb}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l167 lab=p1_g0}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=Mg03 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l169 lab=x_g0}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l170 lab=d0}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l171 lab=gnd}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=Mg04 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l173 lab=y_g0}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l174 lab=ckb}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=Mg05 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l177 lab=y_g0}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l178 lab=x_g0}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l179 lab=n2_g0}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=Mg06 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l181 lab=n2_g0}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l182 lab=ckb}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1400 0 0 {name=Mg07 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l185 lab=qb_g0}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l186 lab=y_g0}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=Mg08 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l189 lab=qb_g0}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l190 lab=ckb}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l191 lab=n3_g0}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=Mg0r1 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l193 lab=n4_g0}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l194 lab=pdb}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1620 0 0 {name=Mg0r2 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l197 lab=qb_g0}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l198 lab=pdb}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1620 0 0 {name=Mg09 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l201 lab=n3_g0}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l202 lab=y_g0}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l203 lab=n4_g0}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l204 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1620 0 0 {name=MPg0q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l205 lab=g0}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l206 lab=qb_g0}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1620 0 0 {name=MNg0q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 1590.0 0 1 {name=l209 lab=g0}
C {lab_pin.sym} 860.0 1620.0 0 0 {name=l210 lab=qb_g0}
C {lab_pin.sym} 900.0 1650.0 0 1 {name=l211 lab=gnd}
C {lab_pin.sym} 900.0 1620.0 0 1 {name=l212 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1620 0 0 {name=Mg11 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l213 lab=p1_g1}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l214 lab=d1}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1620 0 0 {name=Mg12 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l217 lab=x_g1}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l218 lab=ckb}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l219 lab=p1_g1}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1620 0 0 {name=Mg13 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1590.0 0 1 {name=l221 lab=x_g1}
C {lab_pin.sym} 1520.0 1620.0 0 0 {name=l222 lab=d1}
C {lab_pin.sym} 1560.0 1650.0 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 1560.0 1620.0 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=Mg14 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l225 lab=y_g1}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l226 lab=ckb}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1840 0 0 {name=Mg15 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l229 lab=y_g1}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l230 lab=x_g1}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l231 lab=n2_g1}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1840 0 0 {name=Mg16 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l233 lab=n2_g1}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l234 lab=ckb}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l235 lab=gnd}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l236 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1840 0 0 {name=Mg17 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l237 lab=qb_g1}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l238 lab=y_g1}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1840 0 0 {name=Mg18 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l241 lab=qb_g1}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l242 lab=ckb}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l243 lab=n3_g1}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=Mg1r1 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l245 lab=n4_g1}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l246 lab=pdb}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l248 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1840 0 0 {name=Mg1r2 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1870.0 0 1 {name=l249 lab=qb_g1}
C {lab_pin.sym} 1300.0 1840.0 0 0 {name=l250 lab=pdb}
C {lab_pin.sym} 1340.0 1810.0 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1340.0 1840.0 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1840 0 0 {name=Mg19 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1810.0 0 1 {name=l253 lab=n3_g1}
C {lab_pin.sym} 1520.0 1840.0 0 0 {name=l254 lab=y_g1}
C {lab_pin.sym} 1560.0 1870.0 0 1 {name=l255 lab=n4_g1}
C {lab_pin.sym} 1560.0 1840.0 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MPg1q w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l257 lab=g1}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l258 lab=qb_g1}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2060 0 0 {name=MNg1q w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l261 lab=g1}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l262 lab=qb_g1}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l263 lab=gnd}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l264 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2060 0 0 {name=MPo0 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2090.0 0 1 {name=l265 lab=g0x}
C {lab_pin.sym} 420.0 2060.0 0 0 {name=l266 lab=g0}
C {lab_pin.sym} 460.0 2030.0 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 460.0 2060.0 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2060 0 0 {name=MNo0 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l269 lab=g0x}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l270 lab=g0}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l271 lab=gnd}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2060 0 0 {name=MPo1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 2090.0 0 1 {name=l273 lab=gray0}
C {lab_pin.sym} 860.0 2060.0 0 0 {name=l274 lab=g0x}
C {lab_pin.sym} 900.0 2030.0 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 900.0 2060.0 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=MNo1 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l277 lab=gray0}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l278 lab=g0x}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l279 lab=gnd}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l280 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2060 0 0 {name=MPo2 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 2090.0 0 1 {name=l281 lab=g1x}
C {lab_pin.sym} 1300.0 2060.0 0 0 {name=l282 lab=g1}
C {lab_pin.sym} 1340.0 2030.0 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1340.0 2060.0 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2060 0 0 {name=MNo2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 2030.0 0 1 {name=l285 lab=g1x}
C {lab_pin.sym} 1520.0 2060.0 0 0 {name=l286 lab=g1}
C {lab_pin.sym} 1560.0 2090.0 0 1 {name=l287 lab=gnd}
C {lab_pin.sym} 1560.0 2060.0 0 1 {name=l288 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=MPo3 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l289 lab=gray1}
C {lab_pin.sym} -20.0 2280.0 0 0 {name=l290 lab=g1x}
C {lab_pin.sym} 20.0 2250.0 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20.0 2280.0 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2280 0 0 {name=MNo3 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2250.0 0 1 {name=l293 lab=gray1}
C {lab_pin.sym} 200.0 2280.0 0 0 {name=l294 lab=g1x}
C {lab_pin.sym} 240.0 2310.0 0 1 {name=l295 lab=gnd}
C {lab_pin.sym} 240.0 2280.0 0 1 {name=l296 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2280 0 0 {name=MPo4 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 2310.0 0 1 {name=l297 lab=g1y}
C {lab_pin.sym} 420.0 2280.0 0 0 {name=l298 lab=g1}
C {lab_pin.sym} 460.0 2250.0 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 460.0 2280.0 0 1 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2280 0 0 {name=MNo4 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l301 lab=g1y}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l302 lab=g1}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l303 lab=gnd}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l304 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2280 0 0 {name=MPo5 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 900.0 2310.0 0 1 {name=l305 lab=clk4}
C {lab_pin.sym} 860.0 2280.0 0 0 {name=l306 lab=g1y}
C {lab_pin.sym} 900.0 2250.0 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 900.0 2280.0 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2280 0 0 {name=MNo5 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 2250.0 0 1 {name=l309 lab=clk4}
C {lab_pin.sym} 1080.0 2280.0 0 0 {name=l310 lab=g1y}
C {lab_pin.sym} 1120.0 2310.0 0 1 {name=l311 lab=gnd}
C {lab_pin.sym} 1120.0 2280.0 0 1 {name=l312 lab=gnd}
C {capa.sym} 1320 2280 0 0 {name=Cw_ckb value=2f m=1}
C {lab_pin.sym} 1320.0 2250.0 0 0 {name=l313 lab=ckb}
C {lab_pin.sym} 1320.0 2310.0 0 0 {name=l314 lab=gnd}
C {capa.sym} 1540 2280 0 0 {name=Cw_hold value=2f m=1}
C {lab_pin.sym} 1540.0 2250.0 0 0 {name=l315 lab=hold}
C {lab_pin.sym} 1540.0 2310.0 0 0 {name=l316 lab=gnd}
C {capa.sym} 0 2500 0 0 {name=Cw_g0 value=2f m=1}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l317 lab=g0}
C {lab_pin.sym} 0.0 2530.0 0 0 {name=l318 lab=gnd}
C {capa.sym} 220 2500 0 0 {name=Cw_g1 value=2f m=1}
C {lab_pin.sym} 220.0 2470.0 0 0 {name=l319 lab=g1}
C {lab_pin.sym} 220.0 2530.0 0 0 {name=l320 lab=gnd}
