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
C {opin.sym} -150 150 0 0 {name=p6 lab=window0}
C {opin.sym} -150 180 0 0 {name=p7 lab=window0_n}
C {opin.sym} -150 210 0 0 {name=p8 lab=window1}
C {opin.sym} -150 240 0 0 {name=p9 lab=window1_n}
C {opin.sym} -150 270 0 0 {name=p10 lab=window2}
C {opin.sym} -150 300 0 0 {name=p11 lab=window2_n}
C {opin.sym} -150 330 0 0 {name=p12 lab=window3}
C {opin.sym} -150 360 0 0 {name=p13 lab=window3_n}
C {iopin.sym} -150 390 0 0 {name=p14 lab=vdd}
C {iopin.sym} -150 420 0 0 {name=p15 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPck w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
T {clk_n for the transmission gates of both flops} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=MNck w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=clk_n}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MPpd w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l11 lab=pd_n}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MNpd w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=pd_n}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=pd}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=MPh w=600n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=pd_n}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=vdd}
T {hold rises with pd at once} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNh1 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=hold}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=nh}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=gnd}
T {and falls only while clk is high, away from a counting edge} 1060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=MNh2 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=nh}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=pd_n}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNxma w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l29 lab=ma}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l30 lab=clk_n}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l31 lab=b_n}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l32 lab=gnd}
T {johnson count a <= not b, b <= a} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=MPxma w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l33 lab=b_n}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l35 lab=ma}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=MPma w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l38 lab=ma}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l39 lab=ma_n}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l40 lab=vdd}
T {dynamic master and slave, each holds for one clk phase} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=MNma w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l41 lab=ma_n}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l42 lab=ma}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MNxsa w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l45 lab=sa}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l47 lab=ma_n}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=MPxsa w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l49 lab=ma_n}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l50 lab=clk_n}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l51 lab=sa}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 520 0 0 {name=MPna1 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l54 lab=sa}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l55 lab=na}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l56 lab=vdd}
T {nor with hold forces the count to 00, static while held} 1280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=MPna2 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l57 lab=na}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l58 lab=hold}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l59 lab=qa}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l60 lab=vdd}
T {wide, qa and qb each carry five gates} -40 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 740 0 0 {name=MNna1 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l61 lab=qa}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l62 lab=sa}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=MNna2 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l65 lab=qa}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=MNxmb w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l69 lab=mb}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l70 lab=clk_n}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l71 lab=qa}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 740 0 0 {name=MPxmb w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l73 lab=qa}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l75 lab=mb}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=MPmb w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l78 lab=mb}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l79 lab=mb_n}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 740 0 0 {name=MNmb w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l81 lab=mb_n}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l82 lab=mb}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNxsb w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l85 lab=sb}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l87 lab=mb_n}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=MPxsb w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l89 lab=mb_n}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l90 lab=clk_n}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l91 lab=sb}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=MPnb1 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l95 lab=nb}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=MPnb2 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l97 lab=nb}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MNnb1 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l101 lab=qb}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l103 lab=gnd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNnb2 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l106 lab=hold}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MPa w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l110 lab=qa}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l111 lab=a_n}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l112 lab=vdd}
T {not a and not b for the decoder} 1280 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=MNa w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l113 lab=a_n}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l114 lab=qa}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1180 0 0 {name=MPb w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l119 lab=b_n}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1180 0 0 {name=MNb w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 460.0 1150.0 0 1 {name=l121 lab=b_n}
C {lab_pin.sym} 420.0 1180.0 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 460.0 1210.0 0 1 {name=l123 lab=gnd}
C {lab_pin.sym} 460.0 1180.0 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1180 0 0 {name=MPg0 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1150.0 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 640.0 1180.0 0 0 {name=l126 lab=a_n}
C {lab_pin.sym} 680.0 1210.0 0 1 {name=l127 lab=gray0}
C {lab_pin.sym} 680.0 1180.0 0 1 {name=l128 lab=vdd}
T {gray state out, a and b, kept off the counter's own nodes} 620 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MNg0 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 1150.0 0 1 {name=l129 lab=gray0}
C {lab_pin.sym} 860.0 1180.0 0 0 {name=l130 lab=a_n}
C {lab_pin.sym} 900.0 1210.0 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 900.0 1180.0 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=MPg1 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l134 lab=b_n}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l135 lab=gray1}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=MNg1 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l137 lab=gray1}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l138 lab=b_n}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l139 lab=gnd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPc4 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l142 lab=gray1}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l143 lab=clk4}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l144 lab=vdd}
T {clk4 is not b, it falls one clk period after the last capture of a word} -40 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MNc4 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l145 lab=clk4}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l146 lab=gray1}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l147 lab=gnd}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l148 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MNw0x w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l149 lab=window0_n}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l150 lab=qa}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l151 lab=nw0}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l152 lab=gnd}
T {aoi, window_n = not (x and y or hold), so hold opens every window} 400 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MNw0y w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l153 lab=nw0}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l154 lab=b_n}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MNw0h w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l157 lab=window0_n}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l158 lab=hold}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=MPw0h w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l162 lab=hold}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l163 lab=pw0}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1400 0 0 {name=MPw0x w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l165 lab=pw0}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l166 lab=qa}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l167 lab=window0_n}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MPw0y w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l169 lab=pw0}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l170 lab=b_n}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l171 lab=window0_n}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1620 0 0 {name=MPw0 w=4500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l174 lab=window0_n}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l175 lab=window0}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1620 0 0 {name=MNw0 w=2250n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=765f ad=765f ps=5.18u pd=5.18u"}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l177 lab=window0}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l178 lab=window0_n}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l180 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=MNw1x w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l181 lab=window1_n}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l182 lab=qa}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l183 lab=nw1}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l184 lab=gnd}
T {sized for about 16 fF of window line and gates} 620 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1620 0 0 {name=MNw1y w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 900.0 1590.0 0 1 {name=l185 lab=nw1}
C {lab_pin.sym} 860.0 1620.0 0 0 {name=l186 lab=qb}
C {lab_pin.sym} 900.0 1650.0 0 1 {name=l187 lab=gnd}
C {lab_pin.sym} 900.0 1620.0 0 1 {name=l188 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1620 0 0 {name=MNw1h w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l189 lab=window1_n}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l190 lab=hold}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l191 lab=gnd}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1620 0 0 {name=MPw1h w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l194 lab=hold}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l195 lab=pw1}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=MPw1x w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l197 lab=pw1}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l198 lab=qa}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l199 lab=window1_n}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1840 0 0 {name=MPw1y w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l201 lab=pw1}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l202 lab=qb}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l203 lab=window1_n}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1840 0 0 {name=MPw1 w=4500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l206 lab=window1_n}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l207 lab=window1}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1840 0 0 {name=MNw1 w=2250n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=765f ad=765f ps=5.18u pd=5.18u"}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l209 lab=window1}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l210 lab=window1_n}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l211 lab=gnd}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l212 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1840 0 0 {name=MNw2x w=2500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=850f ad=850f ps=5.68u pd=5.68u"}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l213 lab=window2_n}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l214 lab=a_n}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l215 lab=nw2}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l216 lab=gnd}
T {window2 drives 24 gates, three in each 1:4} 840 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=MNw2y w=2500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=850f ad=850f ps=5.68u pd=5.68u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l217 lab=nw2}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l218 lab=qb}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1840 0 0 {name=MNw2h w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 1340.0 1810.0 0 1 {name=l221 lab=window2_n}
C {lab_pin.sym} 1300.0 1840.0 0 0 {name=l222 lab=hold}
C {lab_pin.sym} 1340.0 1870.0 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 1340.0 1840.0 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MPw2h w=5u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l226 lab=hold}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l227 lab=pw2}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2060 0 0 {name=MPw2x w=5u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l229 lab=pw2}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l230 lab=a_n}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l231 lab=window2_n}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2060 0 0 {name=MPw2y w=5u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.7p ad=1.7p ps=10.68u pd=10.68u"}
C {lab_pin.sym} 460.0 2030.0 0 1 {name=l233 lab=pw2}
C {lab_pin.sym} 420.0 2060.0 0 0 {name=l234 lab=qb}
C {lab_pin.sym} 460.0 2090.0 0 1 {name=l235 lab=window2_n}
C {lab_pin.sym} 460.0 2060.0 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2060 0 0 {name=MPw2 w=7500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.55p ad=2.55p ps=15.68u pd=15.68u"}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l238 lab=window2_n}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l239 lab=window2}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2060 0 0 {name=MNw2 w=3750n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.275p ad=1.275p ps=8.18u pd=8.18u"}
C {lab_pin.sym} 900.0 2030.0 0 1 {name=l241 lab=window2}
C {lab_pin.sym} 860.0 2060.0 0 0 {name=l242 lab=window2_n}
C {lab_pin.sym} 900.0 2090.0 0 1 {name=l243 lab=gnd}
C {lab_pin.sym} 900.0 2060.0 0 1 {name=l244 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=MNw3x w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l245 lab=window3_n}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l246 lab=a_n}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l247 lab=nw3}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l248 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2060 0 0 {name=MNw3y w=1500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=510f ad=510f ps=3.68u pd=3.68u"}
C {lab_pin.sym} 1340.0 2030.0 0 1 {name=l249 lab=nw3}
C {lab_pin.sym} 1300.0 2060.0 0 0 {name=l250 lab=b_n}
C {lab_pin.sym} 1340.0 2090.0 0 1 {name=l251 lab=gnd}
C {lab_pin.sym} 1340.0 2060.0 0 1 {name=l252 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=MNw3h w=300n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 2250.0 0 1 {name=l253 lab=window3_n}
C {lab_pin.sym} -20.0 2280.0 0 0 {name=l254 lab=hold}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 20.0 2280.0 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2280 0 0 {name=MPw3h w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 240.0 2250.0 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 200.0 2280.0 0 0 {name=l258 lab=hold}
C {lab_pin.sym} 240.0 2310.0 0 1 {name=l259 lab=pw3}
C {lab_pin.sym} 240.0 2280.0 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2280 0 0 {name=MPw3x w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 460.0 2250.0 0 1 {name=l261 lab=pw3}
C {lab_pin.sym} 420.0 2280.0 0 0 {name=l262 lab=a_n}
C {lab_pin.sym} 460.0 2310.0 0 1 {name=l263 lab=window3_n}
C {lab_pin.sym} 460.0 2280.0 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2280 0 0 {name=MPw3y w=3u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 680.0 2250.0 0 1 {name=l265 lab=pw3}
C {lab_pin.sym} 640.0 2280.0 0 0 {name=l266 lab=b_n}
C {lab_pin.sym} 680.0 2310.0 0 1 {name=l267 lab=window3_n}
C {lab_pin.sym} 680.0 2280.0 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2280 0 0 {name=MPw3 w=4500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.53p ad=1.53p ps=9.68u pd=9.68u"}
C {lab_pin.sym} 900.0 2250.0 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 860.0 2280.0 0 0 {name=l270 lab=window3_n}
C {lab_pin.sym} 900.0 2310.0 0 1 {name=l271 lab=window3}
C {lab_pin.sym} 900.0 2280.0 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2280 0 0 {name=MNw3 w=2250n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=765f ad=765f ps=5.18u pd=5.18u"}
C {lab_pin.sym} 1120.0 2250.0 0 1 {name=l273 lab=window3}
C {lab_pin.sym} 1080.0 2280.0 0 0 {name=l274 lab=window3_n}
C {lab_pin.sym} 1120.0 2310.0 0 1 {name=l275 lab=gnd}
C {lab_pin.sym} 1120.0 2280.0 0 1 {name=l276 lab=gnd}
C {capa.sym} 1320 2280 0 0 {name=Cw_clk_n value=2f m=1}
C {lab_pin.sym} 1320.0 2250.0 0 0 {name=l277 lab=clk_n}
C {lab_pin.sym} 1320.0 2310.0 0 0 {name=l278 lab=gnd}
C {capa.sym} 0 2500 0 0 {name=Cw_pd_n value=1f m=1}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l279 lab=pd_n}
C {lab_pin.sym} 0.0 2530.0 0 0 {name=l280 lab=gnd}
C {capa.sym} 220 2500 0 0 {name=Cw_hold value=2f m=1}
C {lab_pin.sym} 220.0 2470.0 0 0 {name=l281 lab=hold}
C {lab_pin.sym} 220.0 2530.0 0 0 {name=l282 lab=gnd}
C {capa.sym} 440 2500 0 0 {name=Cw_ma value=1f m=1}
C {lab_pin.sym} 440.0 2470.0 0 0 {name=l283 lab=ma}
C {lab_pin.sym} 440.0 2530.0 0 0 {name=l284 lab=gnd}
C {capa.sym} 660 2500 0 0 {name=Cw_ma_n value=1f m=1}
C {lab_pin.sym} 660.0 2470.0 0 0 {name=l285 lab=ma_n}
C {lab_pin.sym} 660.0 2530.0 0 0 {name=l286 lab=gnd}
C {capa.sym} 880 2500 0 0 {name=Cw_sa value=1f m=1}
C {lab_pin.sym} 880.0 2470.0 0 0 {name=l287 lab=sa}
C {lab_pin.sym} 880.0 2530.0 0 0 {name=l288 lab=gnd}
C {capa.sym} 1100 2500 0 0 {name=Cw_mb value=1f m=1}
C {lab_pin.sym} 1100.0 2470.0 0 0 {name=l289 lab=mb}
C {lab_pin.sym} 1100.0 2530.0 0 0 {name=l290 lab=gnd}
C {capa.sym} 1320 2500 0 0 {name=Cw_mb_n value=1f m=1}
C {lab_pin.sym} 1320.0 2470.0 0 0 {name=l291 lab=mb_n}
C {lab_pin.sym} 1320.0 2530.0 0 0 {name=l292 lab=gnd}
C {capa.sym} 0 2720 0 0 {name=Cw_sb value=1f m=1}
C {lab_pin.sym} 0.0 2690.0 0 0 {name=l293 lab=sb}
C {lab_pin.sym} 0.0 2750.0 0 0 {name=l294 lab=gnd}
C {capa.sym} 220 2720 0 0 {name=Cw_qa value=2f m=1}
C {lab_pin.sym} 220.0 2690.0 0 0 {name=l295 lab=qa}
C {lab_pin.sym} 220.0 2750.0 0 0 {name=l296 lab=gnd}
C {capa.sym} 440 2720 0 0 {name=Cw_qb value=1f m=1}
C {lab_pin.sym} 440.0 2690.0 0 0 {name=l297 lab=qb}
C {lab_pin.sym} 440.0 2750.0 0 0 {name=l298 lab=gnd}
C {capa.sym} 660 2720 0 0 {name=Cw_a_n value=1f m=1}
C {lab_pin.sym} 660.0 2690.0 0 0 {name=l299 lab=a_n}
C {lab_pin.sym} 660.0 2750.0 0 0 {name=l300 lab=gnd}
C {capa.sym} 880 2720 0 0 {name=Cw_b_n value=1f m=1}
C {lab_pin.sym} 880.0 2690.0 0 0 {name=l301 lab=b_n}
C {lab_pin.sym} 880.0 2750.0 0 0 {name=l302 lab=gnd}
