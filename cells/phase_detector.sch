v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=d_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=lo_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=lo_n}
C {opin.sym} -150 120 0 0 {name=p5 lab=out_p}
C {opin.sym} -150 150 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbn}
C {iopin.sym} -150 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -150 240 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 w=12u l=130n ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.18p ad=2.28p ps=20.12u pd=13.52u"}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l1 lab=phase_a}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=d_n}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 300 0 0 {name=M2 w=6u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=phase_a}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=d_n}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=M3 w=12u l=130n ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.18p ad=2.28p ps=20.12u pd=13.52u"}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=phase_b}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l10 lab=d_p}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=M4 w=6u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l13 lab=phase_b}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l14 lab=d_p}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M5 w=6u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l17 lab=plate_a}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l18 lab=phase_a}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M6 w=6u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l21 lab=plate_b}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l22 lab=phase_a}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=M7 w=6u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l25 lab=plate_b}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l26 lab=phase_b}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M8 w=6u l=130n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.04p ad=1.14p ps=13.36u pd=6.76u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l29 lab=plate_a}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l30 lab=phase_b}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=7.3u l=7.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 0 {name=l33 lab=plate_a}
C {lab_pin.sym} 0.0 550.0 0 0 {name=l34 lab=plate_b}
T {tail capacitor, sets the charge of one pulse} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M9 w=12u l=130n ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.88p ad=2.28p ps=18.88u pd=14.28u"}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l36 lab=lo_p}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=M10 w=12u l=130n ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.88p ad=2.28p ps=18.88u pd=14.28u"}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l39 lab=out_n}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l40 lab=lo_n}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 520 0 0 {name=R1 w=2u l=24u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l44 lab=out_p}
C {sg13g2_pr/rppd.sym} 880 520 0 0 {name=R2 w=2u l=60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l45 lab=out_p}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l46 lab=gnd}
T {divider holds the output common mode near 0.85 V for the V/I input} 840 565 0 0 0.2 0.2 {}
T {output pole near 0.45 ns with the divider, five times the acquisition crossover} 1540 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=R3 w=2u l=24u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l48 lab=out_n}
C {sg13g2_pr/rppd.sym} 1320 520 0 0 {name=R4 w=2u l=60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 490.0 0 0 {name=l49 lab=out_n}
C {lab_pin.sym} 1320.0 550.0 0 0 {name=l50 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 520 0 0 {name=C2 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 490.0 0 0 {name=l51 lab=out_p}
C {lab_pin.sym} 1540.0 550.0 0 0 {name=l52 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 740 0 0 {name=C3 model=cap_cmim w=11u l=11u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l53 lab=out_n}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l54 lab=gnd}
C {capa.sym} 220 740 0 0 {name=Cw_phase_a value=4f m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l55 lab=phase_a}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l56 lab=gnd}
C {capa.sym} 440 740 0 0 {name=Cw_phase_b value=4f m=1}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l57 lab=phase_b}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l58 lab=gnd}
C {capa.sym} 660 740 0 0 {name=Cw_tail value=3f m=1}
C {lab_pin.sym} 660.0 710.0 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 660.0 770.0 0 0 {name=l60 lab=gnd}
C {capa.sym} 880 740 0 0 {name=Cw_plate_a value=1f m=1}
C {lab_pin.sym} 880.0 710.0 0 0 {name=l61 lab=plate_a}
C {lab_pin.sym} 880.0 770.0 0 0 {name=l62 lab=gnd}
C {capa.sym} 1100 740 0 0 {name=Cw_plate_b value=1f m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l63 lab=plate_b}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l64 lab=gnd}
C {capa.sym} 1320 740 0 0 {name=Cw_out_p value=2f m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l65 lab=out_p}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l66 lab=gnd}
C {capa.sym} 1540 740 0 0 {name=Cw_out_n value=2f m=1}
C {lab_pin.sym} 1540.0 710.0 0 0 {name=l67 lab=out_n}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l68 lab=gnd}
