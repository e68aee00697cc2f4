v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=in_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=enable}
C {ipin.sym} -300 90 0 0 {name=p4 lab=gain0}
C {ipin.sym} -300 120 0 0 {name=p5 lab=gain1}
C {opin.sym} -150 150 0 0 {name=p6 lab=out_p}
C {opin.sym} -150 180 0 0 {name=p7 lab=out_n}
C {ipin.sym} -300 210 0 0 {name=p8 lab=vbn}
C {iopin.sym} -150 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -150 270 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l1 lab=enable_n}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=M2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=enable_n}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=M3 w=10u l=1000n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l9 lab=mirror_p}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l11 lab=source}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=gnd}
T {high gm/I keeps the offset of the mirrors small at the input} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=M4 w=10u l=1000n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=mirror_n}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=source}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M5 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l17 lab=source}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=enable}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l19 lab=tail0}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M6 w=1.2u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=408f ad=408f ps=3.08u pd=3.08u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=tail0}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=gnd}
T {about 6 uA, 1.5 and 3 uA more per gain bit} 1060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=M7 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=source}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=enable}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=switch1}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M8 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l29 lab=switch1}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l30 lab=gain0}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l31 lab=tail1}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M9 w=300n l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=102f ad=102f ps=1.28u pd=1.28u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l33 lab=tail1}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M10 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l37 lab=source}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l39 lab=switch2}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=M11 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l41 lab=switch2}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l42 lab=gain1}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l43 lab=tail2}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=M12 w=600n l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=204f ad=204f ps=1.88u pd=1.88u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l45 lab=tail2}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 520 0 0 {name=M13 w=10u l=500n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l49 lab=mirror_p}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l50 lab=mirror_p}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=M14 w=10u l=500n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l53 lab=out_p}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l54 lab=mirror_p}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 520 0 0 {name=M15 w=10u l=500n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l57 lab=mirror_n}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l58 lab=mirror_n}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 520 0 0 {name=M16 w=10u l=500n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l61 lab=out_n}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l62 lab=mirror_n}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=M17 w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l65 lab=mirror_p}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l66 lab=enable}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 740 0 0 {name=M18 w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l69 lab=mirror_n}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l70 lab=enable}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=M19 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l73 lab=out_p}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l74 lab=cmfb}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=M20 w=4u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l77 lab=out_n}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l78 lab=cmfb}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=M21 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l81 lab=cmfb}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l82 lab=enable_n}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 740 0 0 {name=R1 w=500n l=95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l86 lab=vref}
C {sg13g2_pr/rppd.sym} 1320 740 0 0 {name=R2 w=500n l=95u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l87 lab=vref}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l88 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 740 0 0 {name=M22 w=4u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l89 lab=sense}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l90 lab=out_p}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l91 lab=cm_source}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M23 w=4u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l93 lab=sense}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l94 lab=out_n}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l95 lab=cm_source}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=M24 w=4u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l97 lab=cmfb}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l99 lab=cm_source}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=M25 w=4u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l101 lab=cmfb}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l102 lab=vref}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l103 lab=cm_source}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=M26 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l105 lab=cm_source}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l106 lab=enable}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l107 lab=cm_tail}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=M27 w=2u l=1000n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l109 lab=cm_tail}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l110 lab=vbn}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l111 lab=gnd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l112 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=M28 w=2u l=1000n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l113 lab=sense}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l114 lab=sense}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=M29 w=2u l=1000n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 990.0 0 1 {name=l117 lab=cmfb}
C {lab_pin.sym} 1300.0 960.0 0 0 {name=l118 lab=sense}
C {lab_pin.sym} 1340.0 930.0 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1340.0 960.0 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1540 960 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 930.0 0 0 {name=l121 lab=cmfb}
C {lab_pin.sym} 1540.0 990.0 0 0 {name=l122 lab=gnd}
C {capa.sym} 0 1180 0 0 {name=Cw_source value=2f m=1}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l123 lab=source}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l124 lab=gnd}
C {capa.sym} 220 1180 0 0 {name=Cw_mirror_p value=2f m=1}
C {lab_pin.sym} 220.0 1150.0 0 0 {name=l125 lab=mirror_p}
C {lab_pin.sym} 220.0 1210.0 0 0 {name=l126 lab=gnd}
C {capa.sym} 440 1180 0 0 {name=Cw_mirror_n value=2f m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l127 lab=mirror_n}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l128 lab=gnd}
C {capa.sym} 660 1180 0 0 {name=Cw_cmfb value=3f m=1}
C {lab_pin.sym} 660.0 1150.0 0 0 {name=l129 lab=cmfb}
C {lab_pin.sym} 660.0 1210.0 0 0 {name=l130 lab=gnd}
C {capa.sym} 880 1180 0 0 {name=Cw_sense value=2f m=1}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l131 lab=sense}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l132 lab=gnd}
C {capa.sym} 1100 1180 0 0 {name=Cw_vref value=2f m=1}
C {lab_pin.sym} 1100.0 1150.0 0 0 {name=l133 lab=vref}
C {lab_pin.sym} 1100.0 1210.0 0 0 {name=l134 lab=gnd}
C {capa.sym} 1320 1180 0 0 {name=Cw_out_p value=3f m=1}
C {lab_pin.sym} 1320.0 1150.0 0 0 {name=l135 lab=out_p}
C {lab_pin.sym} 1320.0 1210.0 0 0 {name=l136 lab=gnd}
C {capa.sym} 1540 1180 0 0 {name=Cw_out_n value=3f m=1}
C {lab_pin.sym} 1540.0 1150.0 0 0 {name=l137 lab=out_n}
C {lab_pin.sym} 1540.0 1210.0 0 0 {name=l138 lab=gnd}
