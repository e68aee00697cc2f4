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
C {lab_pin.sym} 20.0 330.0 0 1 {name=l1 lab=cb}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
T {counts on the rising clk edge, the divider delay then puts clk4 near the middle of a shift cycle} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MNc1 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=cb}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPc2 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=cc}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=cb}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MNc2 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=cc}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=cb}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=MPp1 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l17 lab=pdb}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNp1 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=pdb}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=pd}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=MNh11 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=m_h1}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=cb}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 300 0 0 {name=MPh11 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l29 lab=m_h1}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l30 lab=cc}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPh12a w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l33 lab=mb_h1}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=m_h1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=vdd}
T {pd sets the hold pair at once, it clears on the second edge} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=MPh12b w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l37 lab=mb_h1}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l38 lab=pdb}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=MNh12a w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l41 lab=mb_h1}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l42 lab=m_h1}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l43 lab=n_h12}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=MNh12b w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l45 lab=n_h12}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 520 0 0 {name=MPh13 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l49 lab=mf_h1}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l50 lab=mb_h1}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=MNh13 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l53 lab=mf_h1}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l54 lab=mb_h1}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=MNh14 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l57 lab=m_h1}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l58 lab=cc}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l59 lab=mf_h1}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 520 0 0 {name=MPh14 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l61 lab=m_h1}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l62 lab=cb}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l63 lab=mf_h1}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MNh15 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l65 lab=s_h1}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l66 lab=cc}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l67 lab=mb_h1}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 740 0 0 {name=MPh15 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l69 lab=s_h1}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l70 lab=cb}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l71 lab=mb_h1}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 740 0 0 {name=MPh16a w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l73 lab=hold1}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l74 lab=s_h1}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 740 0 0 {name=MPh16b w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l77 lab=hold1}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l78 lab=pdb}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=MNh16a w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l81 lab=hold1}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l82 lab=s_h1}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l83 lab=n_h16}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MNh16b w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l85 lab=n_h16}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l86 lab=pdb}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 740 0 0 {name=MPh17 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l89 lab=sf_h1}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l90 lab=hold1}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 740 0 0 {name=MNh17 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l93 lab=sf_h1}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l94 lab=hold1}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNh18 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l97 lab=s_h1}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l98 lab=cb}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l99 lab=sf_h1}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=MPh18 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l101 lab=s_h1}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l102 lab=cc}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l103 lab=sf_h1}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MNh21 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l105 lab=m_h2}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l106 lab=cb}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l107 lab=hold1}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=MPh21 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l109 lab=m_h2}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l110 lab=cc}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l111 lab=hold1}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPh22a w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l113 lab=mb_h2}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l114 lab=m_h2}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=MPh22b w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l117 lab=mb_h2}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l118 lab=pdb}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MNh22a w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l121 lab=mb_h2}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l122 lab=m_h2}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l123 lab=n_h22}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MNh22b w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 930.0 0 1 {name=l125 lab=n_h22}
C {lab_pin.sym} 1520.0 960.0 0 0 {name=l126 lab=pdb}
C {lab_pin.sym} 1560.0 990.0 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 1560.0 960.0 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1180 0 0 {name=MPh23 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l129 lab=mf_h2}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l130 lab=mb_h2}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1180 0 0 {name=MNh23 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l133 lab=mf_h2}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l134 lab=mb_h2}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l135 lab=gnd}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l136 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1180 0 0 {name=MNh24 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l137 lab=m_h2}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l138 lab=cc}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l139 lab=mf_h2}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1180 0 0 {name=MPh24 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l141 lab=m_h2}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l142 lab=cb}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l143 lab=mf_h2}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MNh25 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l145 lab=s_h2}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l146 lab=cc}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l147 lab=mb_h2}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=MPh25 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l149 lab=s_h2}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l150 lab=cb}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l151 lab=mb_h2}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1180 0 0 {name=MPh26a w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l153 lab=hold}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l154 lab=s_h2}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1180 0 0 {name=MPh26b w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l157 lab=hold}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l158 lab=pdb}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNh26a w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l161 lab=hold}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l162 lab=s_h2}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l163 lab=n_h26}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MNh26b w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l165 lab=n_h26}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l166 lab=pdb}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l167 lab=gnd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1400 0 0 {name=MPh27 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l169 lab=sf_h2}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l170 lab=hold}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MNh27 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l173 lab=sf_h2}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l174 lab=hold}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l175 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MNh28 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l177 lab=s_h2}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l178 lab=cb}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l179 lab=sf_h2}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MPh28 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l181 lab=s_h2}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l182 lab=cc}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l183 lab=sf_h2}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1400 0 0 {name=MPn0a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l185 lab=n_n0}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l186 lab=g1}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1400 0 0 {name=MPn0b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l189 lab=d0}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l190 lab=hold}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l191 lab=n_n0}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MNn0a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l193 lab=d0}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l194 lab=g1}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l196 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1620 0 0 {name=MNn0b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l197 lab=d0}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l199 lab=gnd}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l200 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1620 0 0 {name=MPi0 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l201 lab=g0b}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l202 lab=g0}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=MNi0 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l205 lab=g0b}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l206 lab=g0}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l207 lab=gnd}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l208 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1620 0 0 {name=MPn1a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 1650.0 0 1 {name=l209 lab=n_n1}
C {lab_pin.sym} 860.0 1620.0 0 0 {name=l210 lab=g0b}
C {lab_pin.sym} 900.0 1590.0 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 900.0 1620.0 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1620 0 0 {name=MPn1b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l213 lab=d1}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l214 lab=hold}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l215 lab=n_n1}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1620 0 0 {name=MNn1a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l217 lab=d1}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l218 lab=g0b}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1620 0 0 {name=MNn1b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1590.0 0 1 {name=l221 lab=d1}
C {lab_pin.sym} 1520.0 1620.0 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 1560.0 1650.0 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 1560.0 1620.0 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 0 {name=MNg01 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l225 lab=m_g0}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l226 lab=cb}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l227 lab=d0}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l228 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1840 0 0 {name=MPg01 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l229 lab=m_g0}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l230 lab=cc}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l231 lab=d0}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1840 0 0 {name=MPg02a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l233 lab=n_g02}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l234 lab=m_g0}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l236 lab=vdd}
T {two-bit johnson count, 00 01 11 10} 400 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1840 0 0 {name=MPg02b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l237 lab=mb_g0}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l238 lab=pd}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l239 lab=n_g02}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1840 0 0 {name=MNg02a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l241 lab=mb_g0}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l242 lab=m_g0}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l243 lab=gnd}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=MNg02b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l245 lab=mb_g0}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l246 lab=pd}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l247 lab=gnd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l248 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1840 0 0 {name=MPg03 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1870.0 0 1 {name=l249 lab=mf_g0}
C {lab_pin.sym} 1300.0 1840.0 0 0 {name=l250 lab=mb_g0}
C {lab_pin.sym} 1340.0 1810.0 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1340.0 1840.0 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1840 0 0 {name=MNg03 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1810.0 0 1 {name=l253 lab=mf_g0}
C {lab_pin.sym} 1520.0 1840.0 0 0 {name=l254 lab=mb_g0}
C {lab_pin.sym} 1560.0 1870.0 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 1560.0 1840.0 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2060 0 0 {name=MNg04 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l257 lab=m_g0}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l258 lab=cc}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l259 lab=mf_g0}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l260 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2060 0 0 {name=MPg04 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l261 lab=m_g0}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l262 lab=cb}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l263 lab=mf_g0}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2060 0 0 {name=MNg05 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 2030.0 0 1 {name=l265 lab=s_g0}
C {lab_pin.sym} 420.0 2060.0 0 0 {name=l266 lab=cc}
C {lab_pin.sym} 460.0 2090.0 0 1 {name=l267 lab=mb_g0}
C {lab_pin.sym} 460.0 2060.0 0 1 {name=l268 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2060 0 0 {name=MPg05 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l269 lab=s_g0}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l270 lab=cb}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l271 lab=mb_g0}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2060 0 0 {name=MPg06a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 2090.0 0 1 {name=l273 lab=n_g06}
C {lab_pin.sym} 860.0 2060.0 0 0 {name=l274 lab=s_g0}
C {lab_pin.sym} 900.0 2030.0 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 900.0 2060.0 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2060 0 0 {name=MPg06b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l277 lab=g0}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l278 lab=pd}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l279 lab=n_g06}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2060 0 0 {name=MNg06a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 2030.0 0 1 {name=l281 lab=g0}
C {lab_pin.sym} 1300.0 2060.0 0 0 {name=l282 lab=s_g0}
C {lab_pin.sym} 1340.0 2090.0 0 1 {name=l283 lab=gnd}
C {lab_pin.sym} 1340.0 2060.0 0 1 {name=l284 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2060 0 0 {name=MNg06b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 2030.0 0 1 {name=l285 lab=g0}
C {lab_pin.sym} 1520.0 2060.0 0 0 {name=l286 lab=pd}
C {lab_pin.sym} 1560.0 2090.0 0 1 {name=l287 lab=gnd}
C {lab_pin.sym} 1560.0 2060.0 0 1 {name=l288 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=MPg07 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l289 lab=sf_g0}
C {lab_pin.sym} -20.0 2280.0 0 0 {name=l290 lab=g0}
C {lab_pin.sym} 20.0 2250.0 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20.0 2280.0 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2280 0 0 {name=MNg07 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 2250.0 0 1 {name=l293 lab=sf_g0}
C {lab_pin.sym} 200.0 2280.0 0 0 {name=l294 lab=g0}
C {lab_pin.sym} 240.0 2310.0 0 1 {name=l295 lab=gnd}
C {lab_pin.sym} 240.0 2280.0 0 1 {name=l296 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2280 0 0 {name=MNg08 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 2250.0 0 1 {name=l297 lab=s_g0}
C {lab_pin.sym} 420.0 2280.0 0 0 {name=l298 lab=cb}
C {lab_pin.sym} 460.0 2310.0 0 1 {name=l299 lab=sf_g0}
C {lab_pin.sym} 460.0 2280.0 0 1 {name=l300 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2280 0 0 {name=MPg08 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l301 lab=s_g0}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l302 lab=cc}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l303 lab=sf_g0}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2280 0 0 {name=MNg11 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 2250.0 0 1 {name=l305 lab=m_g1}
C {lab_pin.sym} 860.0 2280.0 0 0 {name=l306 lab=cb}
C {lab_pin.sym} 900.0 2310.0 0 1 {name=l307 lab=d1}
C {lab_pin.sym} 900.0 2280.0 0 1 {name=l308 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2280 0 0 {name=MPg11 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2310.0 0 1 {name=l309 lab=m_g1}
C {lab_pin.sym} 1080.0 2280.0 0 0 {name=l310 lab=cc}
C {lab_pin.sym} 1120.0 2250.0 0 1 {name=l311 lab=d1}
C {lab_pin.sym} 1120.0 2280.0 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2280 0 0 {name=MPg12a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 2310.0 0 1 {name=l313 lab=n_g12}
C {lab_pin.sym} 1300.0 2280.0 0 0 {name=l314 lab=m_g1}
C {lab_pin.sym} 1340.0 2250.0 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1340.0 2280.0 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2280 0 0 {name=MPg12b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 2310.0 0 1 {name=l317 lab=mb_g1}
C {lab_pin.sym} 1520.0 2280.0 0 0 {name=l318 lab=pd}
C {lab_pin.sym} 1560.0 2250.0 0 1 {name=l319 lab=n_g12}
C {lab_pin.sym} 1560.0 2280.0 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MNg12a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 2470.0 0 1 {name=l321 lab=mb_g1}
C {lab_pin.sym} -20.0 2500.0 0 0 {name=l322 lab=m_g1}
C {lab_pin.sym} 20.0 2530.0 0 1 {name=l323 lab=gnd}
C {lab_pin.sym} 20.0 2500.0 0 1 {name=l324 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2500 0 0 {name=MNg12b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 2470.0 0 1 {name=l325 lab=mb_g1}
C {lab_pin.sym} 200.0 2500.0 0 0 {name=l326 lab=pd}
C {lab_pin.sym} 240.0 2530.0 0 1 {name=l327 lab=gnd}
C {lab_pin.sym} 240.0 2500.0 0 1 {name=l328 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2500 0 0 {name=MPg13 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2530.0 0 1 {name=l329 lab=mf_g1}
C {lab_pin.sym} 420.0 2500.0 0 0 {name=l330 lab=mb_g1}
C {lab_pin.sym} 460.0 2470.0 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 460.0 2500.0 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2500 0 0 {name=MNg13 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 2470.0 0 1 {name=l333 lab=mf_g1}
C {lab_pin.sym} 640.0 2500.0 0 0 {name=l334 lab=mb_g1}
C {lab_pin.sym} 680.0 2530.0 0 1 {name=l335 lab=gnd}
C {lab_pin.sym} 680.0 2500.0 0 1 {name=l336 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2500 0 0 {name=MNg14 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 2470.0 0 1 {name=l337 lab=m_g1}
C {lab_pin.sym} 860.0 2500.0 0 0 {name=l338 lab=cc}
C {lab_pin.sym} 900.0 2530.0 0 1 {name=l339 lab=mf_g1}
C {lab_pin.sym} 900.0 2500.0 0 1 {name=l340 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2500 0 0 {name=MPg14 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 2530.0 0 1 {name=l341 lab=m_g1}
C {lab_pin.sym} 1080.0 2500.0 0 0 {name=l342 lab=cb}
C {lab_pin.sym} 1120.0 2470.0 0 1 {name=l343 lab=mf_g1}
C {lab_pin.sym} 1120.0 2500.0 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2500 0 0 {name=MNg15 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 2470.0 0 1 {name=l345 lab=s_g1}
C {lab_pin.sym} 1300.0 2500.0 0 0 {name=l346 lab=cc}
C {lab_pin.sym} 1340.0 2530.0 0 1 {name=l347 lab=mb_g1}
C {lab_pin.sym} 1340.0 2500.0 0 1 {name=l348 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2500 0 0 {name=MPg15 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2530.0 0 1 {name=l349 lab=s_g1}
C {lab_pin.sym} 1520.0 2500.0 0 0 {name=l350 lab=cb}
C {lab_pin.sym} 1560.0 2470.0 0 1 {name=l351 lab=mb_g1}
C {lab_pin.sym} 1560.0 2500.0 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=MPg16a w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 2750.0 0 1 {name=l353 lab=n_g16}
C {lab_pin.sym} -20.0 2720.0 0 0 {name=l354 lab=s_g1}
C {lab_pin.sym} 20.0 2690.0 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 20.0 2720.0 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2720 0 0 {name=MPg16b w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 2750.0 0 1 {name=l357 lab=g1}
C {lab_pin.sym} 200.0 2720.0 0 0 {name=l358 lab=pd}
C {lab_pin.sym} 240.0 2690.0 0 1 {name=l359 lab=n_g16}
C {lab_pin.sym} 240.0 2720.0 0 1 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2720 0 0 {name=MNg16a w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 2690.0 0 1 {name=l361 lab=g1}
C {lab_pin.sym} 420.0 2720.0 0 0 {name=l362 lab=s_g1}
C {lab_pin.sym} 460.0 2750.0 0 1 {name=l363 lab=gnd}
C {lab_pin.sym} 460.0 2720.0 0 1 {name=l364 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2720 0 0 {name=MNg16b w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 2690.0 0 1 {name=l365 lab=g1}
C {lab_pin.sym} 640.0 2720.0 0 0 {name=l366 lab=pd}
C {lab_pin.sym} 680.0 2750.0 0 1 {name=l367 lab=gnd}
C {lab_pin.sym} 680.0 2720.0 0 1 {name=l368 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2720 0 0 {name=MPg17 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 2750.0 0 1 {name=l369 lab=sf_g1}
C {lab_pin.sym} 860.0 2720.0 0 0 {name=l370 lab=g1}
C {lab_pin.sym} 900.0 2690.0 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 900.0 2720.0 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2720 0 0 {name=MNg17 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 2690.0 0 1 {name=l373 lab=sf_g1}
C {lab_pin.sym} 1080.0 2720.0 0 0 {name=l374 lab=g1}
C {lab_pin.sym} 1120.0 2750.0 0 1 {name=l375 lab=gnd}
C {lab_pin.sym} 1120.0 2720.0 0 1 {name=l376 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2720 0 0 {name=MNg18 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 2690.0 0 1 {name=l377 lab=s_g1}
C {lab_pin.sym} 1300.0 2720.0 0 0 {name=l378 lab=cb}
C {lab_pin.sym} 1340.0 2750.0 0 1 {name=l379 lab=sf_g1}
C {lab_pin.sym} 1340.0 2720.0 0 1 {name=l380 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2720 0 0 {name=MPg18 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2750.0 0 1 {name=l381 lab=s_g1}
C {lab_pin.sym} 1520.0 2720.0 0 0 {name=l382 lab=cc}
C {lab_pin.sym} 1560.0 2690.0 0 1 {name=l383 lab=sf_g1}
C {lab_pin.sym} 1560.0 2720.0 0 1 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2940 0 0 {name=MPo0 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2970.0 0 1 {name=l385 lab=g0x}
C {lab_pin.sym} -20.0 2940.0 0 0 {name=l386 lab=g0}
C {lab_pin.sym} 20.0 2910.0 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 20.0 2940.0 0 1 {name=l388 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2940 0 0 {name=MNo0 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 2910.0 0 1 {name=l389 lab=g0x}
C {lab_pin.sym} 200.0 2940.0 0 0 {name=l390 lab=g0}
C {lab_pin.sym} 240.0 2970.0 0 1 {name=l391 lab=gnd}
C {lab_pin.sym} 240.0 2940.0 0 1 {name=l392 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2940 0 0 {name=MPo1 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 2970.0 0 1 {name=l393 lab=gray0}
C {lab_pin.sym} 420.0 2940.0 0 0 {name=l394 lab=g0x}
C {lab_pin.sym} 460.0 2910.0 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 460.0 2940.0 0 1 {name=l396 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2940 0 0 {name=MNo1 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2910.0 0 1 {name=l397 lab=gray0}
C {lab_pin.sym} 640.0 2940.0 0 0 {name=l398 lab=g0x}
C {lab_pin.sym} 680.0 2970.0 0 1 {name=l399 lab=gnd}
C {lab_pin.sym} 680.0 2940.0 0 1 {name=l400 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2940 0 0 {name=MPo2 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 2970.0 0 1 {name=l401 lab=g1x}
C {lab_pin.sym} 860.0 2940.0 0 0 {name=l402 lab=g1}
C {lab_pin.sym} 900.0 2910.0 0 1 {name=l403 lab=vdd}
C {lab_pin.sym} 900.0 2940.0 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2940 0 0 {name=MNo2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 2910.0 0 1 {name=l405 lab=g1x}
C {lab_pin.sym} 1080.0 2940.0 0 0 {name=l406 lab=g1}
C {lab_pin.sym} 1120.0 2970.0 0 1 {name=l407 lab=gnd}
C {lab_pin.sym} 1120.0 2940.0 0 1 {name=l408 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2940 0 0 {name=MPo3 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 2970.0 0 1 {name=l409 lab=gray1}
C {lab_pin.sym} 1300.0 2940.0 0 0 {name=l410 lab=g1x}
C {lab_pin.sym} 1340.0 2910.0 0 1 {name=l411 lab=vdd}
C {lab_pin.sym} 1340.0 2940.0 0 1 {name=l412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2940 0 0 {name=MNo3 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 2910.0 0 1 {name=l413 lab=gray1}
C {lab_pin.sym} 1520.0 2940.0 0 0 {name=l414 lab=g1x}
C {lab_pin.sym} 1560.0 2970.0 0 1 {name=l415 lab=gnd}
C {lab_pin.sym} 1560.0 2940.0 0 1 {name=l416 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3160 0 0 {name=MPo4 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 3190.0 0 1 {name=l417 lab=g1y}
C {lab_pin.sym} -20.0 3160.0 0 0 {name=l418 lab=g1}
C {lab_pin.sym} 20.0 3130.0 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 20.0 3160.0 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3160 0 0 {name=MNo4 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 3130.0 0 1 {name=l421 lab=g1y}
C {lab_pin.sym} 200.0 3160.0 0 0 {name=l422 lab=g1}
C {lab_pin.sym} 240.0 3190.0 0 1 {name=l423 lab=gnd}
C {lab_pin.sym} 240.0 3160.0 0 1 {name=l424 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3160 0 0 {name=MPo5 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 460.0 3190.0 0 1 {name=l425 lab=clk4}
C {lab_pin.sym} 420.0 3160.0 0 0 {name=l426 lab=g1y}
C {lab_pin.sym} 460.0 3130.0 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 460.0 3160.0 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3160 0 0 {name=MNo5 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 3130.0 0 1 {name=l429 lab=clk4}
C {lab_pin.sym} 640.0 3160.0 0 0 {name=l430 lab=g1y}
C {lab_pin.sym} 680.0 3190.0 0 1 {name=l431 lab=gnd}
C {lab_pin.sym} 680.0 3160.0 0 1 {name=l432 lab=gnd}
C {capa.sym} 880 3160 0 0 {name=Cw_cc value=2f m=1}
C {lab_pin.sym} 880.0 3130.0 0 0 {name=l433 lab=cc}
C {lab_pin.sym} 880.0 3190.0 0 0 {name=l434 lab=gnd}
C {capa.sym} 1100 3160 0 0 {name=Cw_cb value=2f m=1}
C {lab_pin.sym} 1100.0 3130.0 0 0 {name=l435 lab=cb}
C {lab_pin.sym} 1100.0 3190.0 0 0 {name=l436 lab=gnd}
C {capa.sym} 1320 3160 0 0 {name=Cw_hold value=2f m=1}
C {lab_pin.sym} 1320.0 3130.0 0 0 {name=l437 lab=hold}
C {lab_pin.sym} 1320.0 3190.0 0 0 {name=l438 lab=gnd}
C {capa.sym} 1540 3160 0 0 {name=Cw_g0 value=2f m=1}
C {lab_pin.sym} 1540.0 3130.0 0 0 {name=l439 lab=g0}
C {lab_pin.sym} 1540.0 3190.0 0 0 {name=l440 lab=gnd}
C {capa.sym} 0 3380 0 0 {name=Cw_g1 value=2f m=1}
C {lab_pin.sym} 0.0 3350.0 0 0 {name=l441 lab=g1}
C {lab_pin.sym} 0.0 3410.0 0 0 {name=l442 lab=gnd}
