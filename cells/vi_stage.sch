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
C {ipin.sym} -300 150 0 0 {name=p6 lab=pump_up}
C {ipin.sym} -300 180 0 0 {name=p7 lab=pump_down}
C {opin.sym} -150 210 0 0 {name=p8 lab=out_p}
C {opin.sym} -150 240 0 0 {name=p9 lab=out_n}
C {ipin.sym} -300 270 0 0 {name=p10 lab=vbn}
C {iopin.sym} -150 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -150 330 0 0 {name=p12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=enable_n}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=M2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=enable_n}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=M3 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l11 lab=active_a}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
T {active_n = nor(enable, pump_up, pump_down)} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 300 0 0 {name=M4 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=active_a}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=pump_up}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=active_b}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=M5 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l17 lab=active_b}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=pump_down}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l19 lab=active_n}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M6 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=active_n}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=enable}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=M7 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=active_n}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=pump_up}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M8 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l29 lab=active_n}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l30 lab=pump_down}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M9 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l34 lab=active_n}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l35 lab=active}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M10 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l37 lab=active}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l38 lab=active_n}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=M11 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l42 lab=enable_n}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l43 lab=normal_a}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l44 lab=vdd}
T {normal = enable and no pump} 440 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=M12 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l45 lab=normal_a}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l46 lab=pump_up}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l47 lab=normal_b}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 520 0 0 {name=M13 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l49 lab=normal_b}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l50 lab=pump_down}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l51 lab=normal}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M14 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l53 lab=normal}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l54 lab=enable_n}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l55 lab=gnd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=M15 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l57 lab=normal}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l58 lab=pump_up}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l59 lab=gnd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=M16 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l61 lab=normal}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l62 lab=pump_down}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 740 0 0 {name=M65 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l66 lab=pump_up}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l67 lab=pump_up_n}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 740 0 0 {name=M66 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l69 lab=pump_up_n}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l70 lab=pump_up}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 740 0 0 {name=M67 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l74 lab=pump_down}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l75 lab=pump_down_n}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 740 0 0 {name=M68 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l77 lab=pump_down_n}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l78 lab=pump_down}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l79 lab=gnd}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 740 0 0 {name=M17 w=1u l=500n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l81 lab=vbp}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l83 lab=gnd}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l84 lab=gnd}
T {a narrow vbn slice, about 7 uA} 880 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 740 0 0 {name=M18 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l87 lab=vbp}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 740 0 0 {name=M19 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l91 lab=boost_p}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l92 lab=vdd}
T {booster load, fast wake of the cascode} 1320 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 740 0 0 {name=M20 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l95 lab=boost_n}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R2 w=500n l=25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 930.0 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 0.0 990.0 0 0 {name=l98 lab=pcas_ref}
T {mirrors get 0.2 V of drain} 0 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=M22 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l99 lab=pcas_ref}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l100 lab=vcp}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l101 lab=vcp}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l102 lab=pcas_ref}
T {replica of a pmos cascode, own well} 220 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=M23 w=500n l=500n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l103 lab=vcp}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l106 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=M25 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 930.0 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 640.0 960.0 0 0 {name=l108 lab=vbp}
C {lab_pin.sym} 680.0 990.0 0 1 {name=l109 lab=cm_hold}
C {lab_pin.sym} 680.0 960.0 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=M26 w=3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l111 lab=cm_hold}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l112 lab=cm_hold}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l113 lab=gnd}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l114 lab=gnd}
T {trimming sink at its nominal density} 880 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=M27 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 930.0 0 1 {name=l115 lab=cmfb}
C {lab_pin.sym} 1080.0 960.0 0 0 {name=l116 lab=active_n}
C {lab_pin.sym} 1120.0 990.0 0 1 {name=l117 lab=cm_hold}
C {lab_pin.sym} 1120.0 960.0 0 1 {name=l118 lab=gnd}
T {sinks parked at their level in hold} 1100 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 960 0 0 {name=R3 w=500n l=96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 930.0 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1320.0 990.0 0 0 {name=l120 lab=vref}
C {sg13g2_pr/rppd.sym} 1540 960 0 0 {name=R4 w=500n l=96u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 930.0 0 0 {name=l121 lab=vref}
C {lab_pin.sym} 1540.0 990.0 0 0 {name=l122 lab=gnd}
T {filter common mode vdd/2} 1540 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1180 0 0 {name=M28 w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 20.0 1150.0 0 1 {name=l123 lab=d_p}
C {lab_pin.sym} -20.0 1180.0 0 0 {name=l124 lab=in_p}
C {lab_pin.sym} 20.0 1210.0 0 1 {name=l125 lab=s_p}
C {lab_pin.sym} 20.0 1180.0 0 1 {name=l126 lab=gnd}
T {wide so 2/gm stays under the degeneration} 0 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1180 0 0 {name=M29 w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l127 lab=d_n}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l128 lab=in_n}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l129 lab=s_n}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 1180 0 0 {name=R5 w=500n l=112u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l131 lab=s_p}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l132 lab=deg_a}
T {shorted by gain1} 440 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 1180 0 0 {name=R6 w=500n l=68u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 1150.0 0 0 {name=l133 lab=deg_a}
C {lab_pin.sym} 660.0 1210.0 0 0 {name=l134 lab=deg_b}
T {shorted by gain0} 660 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 1180 0 0 {name=R7 w=500n l=25u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l135 lab=deg_b}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l136 lab=s_n}
T {sets Gm at code 3} 880 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1180 0 0 {name=M30 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l137 lab=s_p}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l138 lab=gain1}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l139 lab=deg_a}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l140 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=M31 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l141 lab=deg_a}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l142 lab=gain0}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l143 lab=deg_b}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l144 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=M32 w=500n l=500n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l145 lab=tail_p}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l146 lab=vbn}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l147 lab=gnd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l148 lab=gnd}
T {full scale, four vbn slices} 1540 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M33 w=500n l=500n ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l149 lab=tail_n}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l150 lab=vbn}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l151 lab=gnd}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l152 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=M34 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 1370.0 0 1 {name=l153 lab=s_p}
C {lab_pin.sym} 200.0 1400.0 0 0 {name=l154 lab=normal}
C {lab_pin.sym} 240.0 1430.0 0 1 {name=l155 lab=tail_p}
C {lab_pin.sym} 240.0 1400.0 0 1 {name=l156 lab=gnd}
T {tails to the pair} 220 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=M35 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 1370.0 0 1 {name=l157 lab=s_n}
C {lab_pin.sym} 420.0 1400.0 0 0 {name=l158 lab=normal}
C {lab_pin.sym} 460.0 1430.0 0 1 {name=l159 lab=tail_n}
C {lab_pin.sym} 460.0 1400.0 0 1 {name=l160 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=M36 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1370.0 0 1 {name=l161 lab=d_p}
C {lab_pin.sym} 640.0 1400.0 0 0 {name=l162 lab=pump_up}
C {lab_pin.sym} 680.0 1430.0 0 1 {name=l163 lab=tail_p}
C {lab_pin.sym} 680.0 1400.0 0 1 {name=l164 lab=gnd}
T {both tails to one mirror for the pumps} 660 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=M37 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1370.0 0 1 {name=l165 lab=d_p}
C {lab_pin.sym} 860.0 1400.0 0 0 {name=l166 lab=pump_up}
C {lab_pin.sym} 900.0 1430.0 0 1 {name=l167 lab=tail_n}
C {lab_pin.sym} 900.0 1400.0 0 1 {name=l168 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M38 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1370.0 0 1 {name=l169 lab=d_n}
C {lab_pin.sym} 1080.0 1400.0 0 0 {name=l170 lab=pump_down}
C {lab_pin.sym} 1120.0 1430.0 0 1 {name=l171 lab=tail_p}
C {lab_pin.sym} 1120.0 1400.0 0 1 {name=l172 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=M39 w=1u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 1370.0 0 1 {name=l173 lab=d_n}
C {lab_pin.sym} 1300.0 1400.0 0 0 {name=l174 lab=pump_down}
C {lab_pin.sym} 1340.0 1430.0 0 1 {name=l175 lab=tail_n}
C {lab_pin.sym} 1340.0 1400.0 0 1 {name=l176 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1400 0 0 {name=M40 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 1560.0 1370.0 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1520.0 1400.0 0 0 {name=l178 lab=d_p}
C {lab_pin.sym} 1560.0 1430.0 0 1 {name=l179 lab=d_p}
C {lab_pin.sym} 1560.0 1400.0 0 1 {name=l180 lab=vdd}
T {wide so d_p stays high for the pair} 1540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=M41 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 20.0 1590.0 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} -20.0 1620.0 0 0 {name=l182 lab=d_p}
C {lab_pin.sym} 20.0 1650.0 0 1 {name=l183 lab=mirror_p}
C {lab_pin.sym} 20.0 1620.0 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1620 0 0 {name=M42 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 240.0 1590.0 0 1 {name=l185 lab=mirror_p}
C {lab_pin.sym} 200.0 1620.0 0 0 {name=l186 lab=vcp}
C {lab_pin.sym} 240.0 1650.0 0 1 {name=l187 lab=out_p}
C {lab_pin.sym} 240.0 1620.0 0 1 {name=l188 lab=mirror_p}
T {own well, no body effect} 220 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1620 0 0 {name=M43 w=10u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 1590.0 0 1 {name=l189 lab=out_p}
C {lab_pin.sym} 420.0 1620.0 0 0 {name=l190 lab=boost_p}
C {lab_pin.sym} 460.0 1650.0 0 1 {name=l191 lab=sink_p}
C {lab_pin.sym} 460.0 1620.0 0 1 {name=l192 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1620 0 0 {name=M63 w=10u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=20.68u pd=20.68u"}
C {lab_pin.sym} 680.0 1590.0 0 1 {name=l193 lab=boost_p}
C {lab_pin.sym} 640.0 1620.0 0 0 {name=l194 lab=sink_p}
C {lab_pin.sym} 680.0 1650.0 0 1 {name=l195 lab=gnd}
C {lab_pin.sym} 680.0 1620.0 0 1 {name=l196 lab=gnd}
T {regulated cascode, sink drain near 0.3 V} 660 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1620 0 0 {name=M44 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 900.0 1590.0 0 1 {name=l197 lab=sink_p}
C {lab_pin.sym} 860.0 1620.0 0 0 {name=l198 lab=cmfb}
C {lab_pin.sym} 900.0 1650.0 0 1 {name=l199 lab=sink_foot}
C {lab_pin.sym} 900.0 1620.0 0 1 {name=l200 lab=gnd}
T {cm loop trims the last part} 880 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1620 0 0 {name=M60 w=500n l=500n ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1120.0 1590.0 0 1 {name=l201 lab=sink_p}
C {lab_pin.sym} 1080.0 1620.0 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 1120.0 1650.0 0 1 {name=l203 lab=sink_foot}
C {lab_pin.sym} 1120.0 1620.0 0 1 {name=l204 lab=gnd}
T {three of the tail's four slices} 1100 1665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1620 0 0 {name=M45 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 1340.0 1590.0 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1300.0 1620.0 0 0 {name=l206 lab=d_n}
C {lab_pin.sym} 1340.0 1650.0 0 1 {name=l207 lab=d_n}
C {lab_pin.sym} 1340.0 1620.0 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1620 0 0 {name=M46 w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 1560.0 1590.0 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1520.0 1620.0 0 0 {name=l210 lab=d_n}
C {lab_pin.sym} 1560.0 1650.0 0 1 {name=l211 lab=mirror_n}
C {lab_pin.sym} 1560.0 1620.0 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M47 w=20u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=5.3p ad=3.8p ps=32.12u pd=21.52u"}
C {lab_pin.sym} 20.0 1810.0 0 1 {name=l213 lab=mirror_n}
C {lab_pin.sym} -20.0 1840.0 0 0 {name=l214 lab=vcp}
C {lab_pin.sym} 20.0 1870.0 0 1 {name=l215 lab=out_n}
C {lab_pin.sym} 20.0 1840.0 0 1 {name=l216 lab=mirror_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1840 0 0 {name=M48 w=10u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 240.0 1810.0 0 1 {name=l217 lab=out_n}
C {lab_pin.sym} 200.0 1840.0 0 0 {name=l218 lab=boost_n}
C {lab_pin.sym} 240.0 1870.0 0 1 {name=l219 lab=sink_n}
C {lab_pin.sym} 240.0 1840.0 0 1 {name=l220 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1840 0 0 {name=M64 w=10u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=3.4p ps=20.68u pd=20.68u"}
C {lab_pin.sym} 460.0 1810.0 0 1 {name=l221 lab=boost_n}
C {lab_pin.sym} 420.0 1840.0 0 0 {name=l222 lab=sink_n}
C {lab_pin.sym} 460.0 1870.0 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 460.0 1840.0 0 1 {name=l224 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1840 0 0 {name=M49 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 1810.0 0 1 {name=l225 lab=sink_n}
C {lab_pin.sym} 640.0 1840.0 0 0 {name=l226 lab=cmfb}
C {lab_pin.sym} 680.0 1870.0 0 1 {name=l227 lab=sink_foot}
C {lab_pin.sym} 680.0 1840.0 0 1 {name=l228 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1840 0 0 {name=M61 w=500n l=500n ng=1 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 900.0 1810.0 0 1 {name=l229 lab=sink_n}
C {lab_pin.sym} 860.0 1840.0 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 900.0 1870.0 0 1 {name=l231 lab=sink_foot}
C {lab_pin.sym} 900.0 1840.0 0 1 {name=l232 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=M71 w=4u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 1120.0 1810.0 0 1 {name=l233 lab=sink_foot}
C {lab_pin.sym} 1080.0 1840.0 0 0 {name=l234 lab=active}
C {lab_pin.sym} 1120.0 1870.0 0 1 {name=l235 lab=gnd}
C {lab_pin.sym} 1120.0 1840.0 0 1 {name=l236 lab=gnd}
T {sinks open in hold, so the off cascodes see a reverse gate} 1100 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1840 0 0 {name=M50 w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1810.0 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1300.0 1840.0 0 0 {name=l238 lab=active}
C {lab_pin.sym} 1340.0 1870.0 0 1 {name=l239 lab=d_p}
C {lab_pin.sym} 1340.0 1840.0 0 1 {name=l240 lab=vdd}
T {mirrors off in hold} 1320 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1840 0 0 {name=M51 w=500n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 1810.0 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1520.0 1840.0 0 0 {name=l242 lab=active}
C {lab_pin.sym} 1560.0 1870.0 0 1 {name=l243 lab=d_n}
C {lab_pin.sym} 1560.0 1840.0 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=M69 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 20.0 2030.0 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} -20.0 2060.0 0 0 {name=l246 lab=pump_up_n}
C {lab_pin.sym} 20.0 2090.0 0 1 {name=l247 lab=d_n}
C {lab_pin.sym} 20.0 2060.0 0 1 {name=l248 lab=vdd}
T {idle mirror cut at once, not by its own current} 0 2105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2060 0 0 {name=M70 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 240.0 2030.0 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 200.0 2060.0 0 0 {name=l250 lab=pump_down_n}
C {lab_pin.sym} 240.0 2090.0 0 1 {name=l251 lab=d_p}
C {lab_pin.sym} 240.0 2060.0 0 1 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2060 0 0 {name=M52 w=1u l=500n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 460.0 2030.0 0 1 {name=l253 lab=cm_tail_a}
C {lab_pin.sym} 420.0 2060.0 0 0 {name=l254 lab=vbn}
C {lab_pin.sym} 460.0 2090.0 0 1 {name=l255 lab=gnd}
C {lab_pin.sym} 460.0 2060.0 0 1 {name=l256 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2060 0 0 {name=M53 w=1u l=500n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 680.0 2030.0 0 1 {name=l257 lab=cm_tail_b}
C {lab_pin.sym} 640.0 2060.0 0 0 {name=l258 lab=vbn}
C {lab_pin.sym} 680.0 2090.0 0 1 {name=l259 lab=gnd}
C {lab_pin.sym} 680.0 2060.0 0 1 {name=l260 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2060 0 0 {name=M54 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {lab_pin.sym} 900.0 2030.0 0 1 {name=l261 lab=sense}
C {lab_pin.sym} 860.0 2060.0 0 0 {name=l262 lab=out_p}
C {lab_pin.sym} 900.0 2090.0 0 1 {name=l263 lab=cm_tail_a}
C {lab_pin.sym} 900.0 2060.0 0 1 {name=l264 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2060 0 0 {name=M55 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {lab_pin.sym} 1120.0 2030.0 0 1 {name=l265 lab=cmfb}
C {lab_pin.sym} 1080.0 2060.0 0 0 {name=l266 lab=vref}
C {lab_pin.sym} 1120.0 2090.0 0 1 {name=l267 lab=cm_tail_a}
C {lab_pin.sym} 1120.0 2060.0 0 1 {name=l268 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2060 0 0 {name=M56 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {lab_pin.sym} 1340.0 2030.0 0 1 {name=l269 lab=sense}
C {lab_pin.sym} 1300.0 2060.0 0 0 {name=l270 lab=out_n}
C {lab_pin.sym} 1340.0 2090.0 0 1 {name=l271 lab=cm_tail_b}
C {lab_pin.sym} 1340.0 2060.0 0 1 {name=l272 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2060 0 0 {name=M57 w=8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=2.72p ps=16.68u pd=16.68u"}
C {lab_pin.sym} 1560.0 2030.0 0 1 {name=l273 lab=cmfb}
C {lab_pin.sym} 1520.0 2060.0 0 0 {name=l274 lab=vref}
C {lab_pin.sym} 1560.0 2090.0 0 1 {name=l275 lab=cm_tail_b}
C {lab_pin.sym} 1560.0 2060.0 0 1 {name=l276 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2280 0 0 {name=M58 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 2250.0 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} -20.0 2280.0 0 0 {name=l278 lab=sense}
C {lab_pin.sym} 20.0 2310.0 0 1 {name=l279 lab=sense}
C {lab_pin.sym} 20.0 2280.0 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2280 0 0 {name=M59 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 2250.0 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 200.0 2280.0 0 0 {name=l282 lab=sense}
C {lab_pin.sym} 240.0 2310.0 0 1 {name=l283 lab=cmfb}
C {lab_pin.sym} 240.0 2280.0 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 440 2280 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 2250.0 0 0 {name=l285 lab=cmfb}
C {lab_pin.sym} 440.0 2310.0 0 0 {name=l286 lab=gnd}
T {cm loop crossing above the filter zero} 440 2325 0 0 0.2 0.2 {}
C {capa.sym} 660 2280 0 0 {name=Cw_s_p value=3f m=1}
C {lab_pin.sym} 660.0 2250.0 0 0 {name=l287 lab=s_p}
C {lab_pin.sym} 660.0 2310.0 0 0 {name=l288 lab=gnd}
C {capa.sym} 880 2280 0 0 {name=Cw_s_n value=3f m=1}
C {lab_pin.sym} 880.0 2250.0 0 0 {name=l289 lab=s_n}
C {lab_pin.sym} 880.0 2310.0 0 0 {name=l290 lab=gnd}
C {capa.sym} 1100 2280 0 0 {name=Cw_d_p value=3f m=1}
C {lab_pin.sym} 1100.0 2250.0 0 0 {name=l291 lab=d_p}
C {lab_pin.sym} 1100.0 2310.0 0 0 {name=l292 lab=gnd}
C {capa.sym} 1320 2280 0 0 {name=Cw_d_n value=3f m=1}
C {lab_pin.sym} 1320.0 2250.0 0 0 {name=l293 lab=d_n}
C {lab_pin.sym} 1320.0 2310.0 0 0 {name=l294 lab=gnd}
C {capa.sym} 1540 2280 0 0 {name=Cw_mirror_p value=2f m=1}
C {lab_pin.sym} 1540.0 2250.0 0 0 {name=l295 lab=mirror_p}
C {lab_pin.sym} 1540.0 2310.0 0 0 {name=l296 lab=gnd}
C {capa.sym} 0 2500 0 0 {name=Cw_mirror_n value=2f m=1}
C {lab_pin.sym} 0.0 2470.0 0 0 {name=l297 lab=mirror_n}
C {lab_pin.sym} 0.0 2530.0 0 0 {name=l298 lab=gnd}
C {capa.sym} 220 2500 0 0 {name=Cw_sink_p value=2f m=1}
C {lab_pin.sym} 220.0 2470.0 0 0 {name=l299 lab=sink_p}
C {lab_pin.sym} 220.0 2530.0 0 0 {name=l300 lab=gnd}
C {capa.sym} 440 2500 0 0 {name=Cw_sink_n value=2f m=1}
C {lab_pin.sym} 440.0 2470.0 0 0 {name=l301 lab=sink_n}
C {lab_pin.sym} 440.0 2530.0 0 0 {name=l302 lab=gnd}
C {capa.sym} 660 2500 0 0 {name=Cw_sink_foot value=3f m=1}
C {lab_pin.sym} 660.0 2470.0 0 0 {name=l303 lab=sink_foot}
C {lab_pin.sym} 660.0 2530.0 0 0 {name=l304 lab=gnd}
C {capa.sym} 880 2500 0 0 {name=Cw_cmfb value=4f m=1}
C {lab_pin.sym} 880.0 2470.0 0 0 {name=l305 lab=cmfb}
C {lab_pin.sym} 880.0 2530.0 0 0 {name=l306 lab=gnd}
C {capa.sym} 1100 2500 0 0 {name=Cw_sense value=2f m=1}
C {lab_pin.sym} 1100.0 2470.0 0 0 {name=l307 lab=sense}
C {lab_pin.sym} 1100.0 2530.0 0 0 {name=l308 lab=gnd}
C {capa.sym} 1320 2500 0 0 {name=Cw_vref value=2f m=1}
C {lab_pin.sym} 1320.0 2470.0 0 0 {name=l309 lab=vref}
C {lab_pin.sym} 1320.0 2530.0 0 0 {name=l310 lab=gnd}
C {capa.sym} 1540 2500 0 0 {name=Cw_vcp value=3f m=1}
C {lab_pin.sym} 1540.0 2470.0 0 0 {name=l311 lab=vcp}
C {lab_pin.sym} 1540.0 2530.0 0 0 {name=l312 lab=gnd}
C {capa.sym} 0 2720 0 0 {name=Cw_boost_p value=2f m=1}
C {lab_pin.sym} 0.0 2690.0 0 0 {name=l313 lab=boost_p}
C {lab_pin.sym} 0.0 2750.0 0 0 {name=l314 lab=gnd}
C {capa.sym} 220 2720 0 0 {name=Cw_boost_n value=2f m=1}
C {lab_pin.sym} 220.0 2690.0 0 0 {name=l315 lab=boost_n}
C {lab_pin.sym} 220.0 2750.0 0 0 {name=l316 lab=gnd}
C {capa.sym} 440 2720 0 0 {name=Cw_out_p value=5f m=1}
C {lab_pin.sym} 440.0 2690.0 0 0 {name=l317 lab=out_p}
C {lab_pin.sym} 440.0 2750.0 0 0 {name=l318 lab=gnd}
C {capa.sym} 660 2720 0 0 {name=Cw_out_n value=5f m=1}
C {lab_pin.sym} 660.0 2690.0 0 0 {name=l319 lab=out_n}
C {lab_pin.sym} 660.0 2750.0 0 0 {name=l320 lab=gnd}
