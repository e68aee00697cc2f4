v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -150 0 0 0 {name=p1 lab=p}
C {iopin.sym} -150 30 0 0 {name=p2 lab=n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=preset}
C {iopin.sym} -150 90 0 0 {name=p4 lab=vdd}
C {iopin.sym} -150 120 0 0 {name=p5 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1000n l=36u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=p}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=zero_p}
T {R C1 near 31 ns} 0 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C1 model=cap_cmim w=47u l=47u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=zero_p}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=gnd}
T {C1 about 3.3 pF} 220 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 300 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l5 lab=p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l6 lab=gnd}
T {ripple pole near 170 MHz with the V/I and ring inputs, three times the acquisition crossover} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=R2 w=1000n l=36u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l7 lab=n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l8 lab=zero_n}
C {sg13g2_pr/cap_cmim.sym} 880 300 0 0 {name=C3 model=cap_cmim w=47u l=47u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l9 lab=zero_n}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C4 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l11 lab=n}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=M1 w=1u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l15 lab=preset_n}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M2 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l17 lab=preset_n}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 w=4u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l22 lab=preset_n}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l23 lab=top}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l24 lab=vdd}
T {divider draws only in preset} 0 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 520 0 0 {name=R3 w=1000n l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l25 lab=top}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l26 lab=mid}
C {sg13g2_pr/rppd.sym} 440 520 0 0 {name=R4 w=1000n l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l27 lab=mid}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l28 lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=M4 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l29 lab=bottom}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l30 lab=preset}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=M5 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l33 lab=p}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l34 lab=preset}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l35 lab=mid}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=M6 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l38 lab=preset_n}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l39 lab=p}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=M7 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l41 lab=n}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l42 lab=preset}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 520 0 0 {name=M8 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l46 lab=preset_n}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l47 lab=n}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=M9 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l49 lab=zero_p}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l50 lab=preset}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l51 lab=mid}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l52 lab=gnd}
T {C1 set directly, not through R} 0 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 740 0 0 {name=M10 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l53 lab=mid}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l54 lab=preset_n}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l55 lab=zero_p}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 740 0 0 {name=M11 w=2u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l57 lab=zero_n}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l58 lab=preset}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l59 lab=mid}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 740 0 0 {name=M12 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l61 lab=mid}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l62 lab=preset_n}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l63 lab=zero_n}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l64 lab=vdd}
C {capa.sym} 880 740 0 0 {name=Cw_zero_p value=5f m=1}
C {lab_pin.sym} 880.0 710.0 0 0 {name=l65 lab=zero_p}
C {lab_pin.sym} 880.0 770.0 0 0 {name=l66 lab=gnd}
C {capa.sym} 1100 740 0 0 {name=Cw_zero_n value=5f m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l67 lab=zero_n}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l68 lab=gnd}
C {capa.sym} 1320 740 0 0 {name=Cw_mid value=4f m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l70 lab=gnd}
C {capa.sym} 1540 740 0 0 {name=Cw_p value=3f m=1}
C {lab_pin.sym} 1540.0 710.0 0 0 {name=l71 lab=p}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l72 lab=gnd}
C {capa.sym} 0 960 0 0 {name=Cw_n value=3f m=1}
C {lab_pin.sym} 0.0 930.0 0 0 {name=l73 lab=n}
C {lab_pin.sym} 0.0 990.0 0 0 {name=l74 lab=gnd}
