v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=in_n}
C {opin.sym} -150 60 0 0 {name=p3 lab=out_p}
C {opin.sym} -150 90 0 0 {name=p4 lab=out_n}
C {ipin.sym} -300 120 0 0 {name=p5 lab=vbn}
C {iopin.sym} -150 150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -150 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -150 210 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=shift_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=shift_n}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=R1 w=1000n l=11.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l9 lab=shift_p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l10 lab=gnd}
T {resistor tail, no lv device at 1.5 V} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=R2 w=1000n l=11.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=shift_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=swing_n}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=shift_p}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=emitter}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l17 lab=swing_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l18 lab=shift_n}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l19 lab=emitter}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=M1 w=10u l=500n ng=2 m=15 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l21 lab=emitter}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l24 lab=gnd}
T {1.5 mA} 1280 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 300 0 0 {name=R3 w=2u l=4.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 270.0 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 1540.0 330.0 0 0 {name=l26 lab=swing_p}
T {about 0.9 V swing, collector stays above the base} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R4 w=2u l=4.6u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 490.0 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 0.0 550.0 0 0 {name=l28 lab=swing_n}
C {sg13g2_pr/cap_cmim.sym} 220 520 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l29 lab=swing_p}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l30 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 440 520 0 0 {name=C2 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l31 lab=swing_n}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l32 lab=out_n}
C {sg13g2_pr/rppd.sym} 660 520 0 0 {name=R5 w=500n l=190u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l33 lab=trip}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l34 lab=out_p}
T {10 ns with C1, long against runs of 31 bits} 620 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 520 0 0 {name=R6 w=500n l=190u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l35 lab=trip}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l36 lab=out_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=M2 w=2u l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=680f ad=680f ps=4.68u pd=4.68u"}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l37 lab=trip}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l38 lab=trip}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l40 lab=vdd}
T {replica of the detector switch driver} 1060 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=M3 w=1000n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l41 lab=trip}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l42 lab=trip}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1540 520 0 0 {name=C3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 490.0 0 0 {name=l45 lab=trip}
C {lab_pin.sym} 1540.0 550.0 0 0 {name=l46 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_shift_p value=2f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l47 lab=shift_p}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l48 lab=gnd}
C {capa.sym} 220 740 0 0 {name=Cw_shift_n value=2f m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l49 lab=shift_n}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l50 lab=gnd}
C {capa.sym} 440 740 0 0 {name=Cw_emitter value=2f m=1}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l51 lab=emitter}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l52 lab=gnd}
C {capa.sym} 660 740 0 0 {name=Cw_swing_p value=3f m=1}
C {lab_pin.sym} 660.0 710.0 0 0 {name=l53 lab=swing_p}
C {lab_pin.sym} 660.0 770.0 0 0 {name=l54 lab=gnd}
C {capa.sym} 880 740 0 0 {name=Cw_swing_n value=3f m=1}
C {lab_pin.sym} 880.0 710.0 0 0 {name=l55 lab=swing_n}
C {lab_pin.sym} 880.0 770.0 0 0 {name=l56 lab=gnd}
C {capa.sym} 1100 740 0 0 {name=Cw_trip value=5f m=1}
C {lab_pin.sym} 1100.0 710.0 0 0 {name=l57 lab=trip}
C {lab_pin.sym} 1100.0 770.0 0 0 {name=l58 lab=gnd}
