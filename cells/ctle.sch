v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=in_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=vcm}
C {ipin.sym} -300 90 0 0 {name=p4 lab=cal_zero}
C {opin.sym} -150 120 0 0 {name=p5 lab=out_p}
C {opin.sym} -150 150 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbn}
C {iopin.sym} -150 210 0 0 {name=p8 lab=vcc}
C {iopin.sym} -150 240 0 0 {name=p9 lab=vdd}
C {iopin.sym} -150 270 0 0 {name=p10 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=6u l=1.23u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=out_n}
T {65 ohm, 2.3 mA puts the common mode at vcc - 0.15} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=R2 w=6u l=1.23u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=out_p}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l6 lab=in_p}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l7 lab=emit_p}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l8 lab=gnd}
T {four separate devices a side, the kit draws one area mismatch per device} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 660 300 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 270.0 0 1 {name=l9 lab=out_p}
C {lab_pin.sym} 640.0 300.0 0 0 {name=l10 lab=in_n}
C {lab_pin.sym} 680.0 330.0 0 1 {name=l11 lab=emit_n}
C {lab_pin.sym} 680.0 300.0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 300 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l13 lab=out_n}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l14 lab=in_p}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l15 lab=emit_p}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 300 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l17 lab=out_p}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l18 lab=in_n}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l19 lab=emit_n}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 300 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l21 lab=out_n}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l22 lab=in_p}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l23 lab=emit_p}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 300 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l26 lab=in_n}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l27 lab=emit_n}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l29 lab=out_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l30 lab=in_p}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l31 lab=emit_p}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 520 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l34 lab=in_n}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l35 lab=emit_n}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 520 0 0 {name=R3 w=2u l=1000n model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l37 lab=emit_p}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l38 lab=emit_n}
T {about 165 ohm keeps 400 mV differential inside the tail currents} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 520 0 0 {name=C1 model=cap_cmim w=20.2u l=20.2u m=1 spiceprefix=X}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l39 lab=emit_p}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l40 lab=emit_n}
T {0.6 pF, zero near 1.6 GHz} 620 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 880 520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l41 lab=emit_p}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l42 lab=vcas_main}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l43 lab=tail_p}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l44 lab=gnd}
T {cascode, the emitters reach 1.4 V at fast with full input} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 520 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l45 lab=emit_n}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l46 lab=vcas_main}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l47 lab=tail_n}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 520 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l49 lab=out_n}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l50 lab=vcm}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l51 lab=zero_p}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l52 lab=gnd}
T {copy of the signal pair so both see the same degeneration, bases on vcm} 1280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1540 520 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l53 lab=out_p}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l54 lab=vcm}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l55 lab=zero_n}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 740 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l57 lab=out_n}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l59 lab=zero_p}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 740 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l61 lab=out_p}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l63 lab=zero_n}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 740 0 0 {name=Q5c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l65 lab=out_n}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l67 lab=zero_p}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 740 0 0 {name=Q6c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l69 lab=out_p}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l71 lab=zero_n}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 740 0 0 {name=Q5d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l73 lab=out_n}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l74 lab=vcm}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l75 lab=zero_p}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l76 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 740 0 0 {name=Q6d model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l77 lab=out_p}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l78 lab=vcm}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l79 lab=zero_n}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l80 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 740 0 0 {name=R6 w=2u l=1000n model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l81 lab=zero_p}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l82 lab=zero_n}
C {sg13g2_pr/npn13G2.sym} 1540 740 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l83 lab=zero_p}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l84 lab=vcas_zero}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l85 lab=tail_p}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l86 lab=gnd}
T {both pairs share the tails, so tail mismatch is trimmed out with the latch offset} 1500 785 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l87 lab=zero_n}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l88 lab=vcas_zero}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l89 lab=tail_n}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l90 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=M1 w=10u l=500n ng=2 m=24 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l91 lab=tail_p}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l94 lab=gnd}
T {2.4 mA} 180 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=M2 w=10u l=500n ng=2 m=24 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l95 lab=tail_n}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l97 lab=gnd}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l98 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 960 0 0 {name=R4 w=1000n l=40u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 930.0 0 0 {name=l99 lab=vcc}
C {lab_pin.sym} 660.0 990.0 0 0 {name=l100 lab=vcas_main}
T {about 120 uA, tail drains near 0.37 V} 620 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 880 960 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 930.0 0 1 {name=l101 lab=vcas_main}
C {lab_pin.sym} 860.0 960.0 0 0 {name=l102 lab=vcas_main}
C {lab_pin.sym} 900.0 990.0 0 1 {name=l103 lab=vcas_main_low}
C {lab_pin.sym} 900.0 960.0 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 960 0 0 {name=R5 w=1000n l=2.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 930.0 0 0 {name=l105 lab=vcas_main_low}
C {lab_pin.sym} 1100.0 990.0 0 0 {name=l106 lab=step_main}
C {sg13g2_pr/rppd.sym} 1320 960 0 0 {name=R7 w=1000n l=13.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 930.0 0 0 {name=l107 lab=step_main}
C {lab_pin.sym} 1320.0 990.0 0 0 {name=l108 lab=gnd}
T {3.5k, shorted to drop the base 0.3 V} 1280 1005 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 960 0 0 {name=C2 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 1540.0 930.0 0 0 {name=l109 lab=vcas_main}
C {lab_pin.sym} 1540.0 990.0 0 0 {name=l110 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 1180 0 0 {name=R8 w=1000n l=40u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l111 lab=vcc}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l112 lab=vcas_zero}
C {sg13g2_pr/npn13G2.sym} 220 1180 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 1150.0 0 1 {name=l113 lab=vcas_zero}
C {lab_pin.sym} 200.0 1180.0 0 0 {name=l114 lab=vcas_zero}
C {lab_pin.sym} 240.0 1210.0 0 1 {name=l115 lab=vcas_zero_low}
C {lab_pin.sym} 240.0 1180.0 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 1180 0 0 {name=R9 w=1000n l=2.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 1150.0 0 0 {name=l117 lab=vcas_zero_low}
C {lab_pin.sym} 440.0 1210.0 0 0 {name=l118 lab=step_zero}
C {sg13g2_pr/rppd.sym} 660 1180 0 0 {name=R10 w=1000n l=13.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 1150.0 0 0 {name=l119 lab=step_zero}
C {lab_pin.sym} 660.0 1210.0 0 0 {name=l120 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 880 1180 0 0 {name=C3 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 880.0 1150.0 0 0 {name=l121 lab=vcas_zero}
C {lab_pin.sym} 880.0 1210.0 0 0 {name=l122 lab=gnd}
T {the cascode pair with the lower base gives up its share of the tail} 0 2000 0 0 0.2 0.2 {}
T {the switches sit at the foot of the base dividers, below 0.5 V} 0 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1180 0 0 {name=M4 w=1000n l=130n ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=340f ad=340f ps=2.68u pd=2.68u"}
C {lab_pin.sym} 1120.0 1210.0 0 1 {name=l123 lab=cal_zero_n}
C {lab_pin.sym} 1080.0 1180.0 0 0 {name=l124 lab=cal_zero}
C {lab_pin.sym} 1120.0 1150.0 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1120.0 1180.0 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1180 0 0 {name=M5 w=500n l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=170f ad=170f ps=1.68u pd=1.68u"}
C {lab_pin.sym} 1340.0 1150.0 0 1 {name=l127 lab=cal_zero_n}
C {lab_pin.sym} 1300.0 1180.0 0 0 {name=l128 lab=cal_zero}
C {lab_pin.sym} 1340.0 1210.0 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 1340.0 1180.0 0 1 {name=l130 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1180 0 0 {name=M6 w=4u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 1560.0 1150.0 0 1 {name=l131 lab=step_main}
C {lab_pin.sym} 1520.0 1180.0 0 0 {name=l132 lab=cal_zero}
C {lab_pin.sym} 1560.0 1210.0 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} 1560.0 1180.0 0 1 {name=l134 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M7 w=4u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {lab_pin.sym} 20.0 1370.0 0 1 {name=l135 lab=step_zero}
C {lab_pin.sym} -20.0 1400.0 0 0 {name=l136 lab=cal_zero_n}
C {lab_pin.sym} 20.0 1430.0 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 20.0 1400.0 0 1 {name=l138 lab=gnd}
C {capa.sym} 220 1400 0 0 {name=Cw_out_p value=3f m=1}
C {lab_pin.sym} 220.0 1370.0 0 0 {name=l139 lab=out_p}
C {lab_pin.sym} 220.0 1430.0 0 0 {name=l140 lab=gnd}
C {capa.sym} 440 1400 0 0 {name=Cw_out_n value=3f m=1}
C {lab_pin.sym} 440.0 1370.0 0 0 {name=l141 lab=out_n}
C {lab_pin.sym} 440.0 1430.0 0 0 {name=l142 lab=gnd}
C {capa.sym} 660 1400 0 0 {name=Cw_emit_p value=4f m=1}
C {lab_pin.sym} 660.0 1370.0 0 0 {name=l143 lab=emit_p}
C {lab_pin.sym} 660.0 1430.0 0 0 {name=l144 lab=gnd}
C {capa.sym} 880 1400 0 0 {name=Cw_emit_n value=4f m=1}
C {lab_pin.sym} 880.0 1370.0 0 0 {name=l145 lab=emit_n}
C {lab_pin.sym} 880.0 1430.0 0 0 {name=l146 lab=gnd}
C {capa.sym} 1100 1400 0 0 {name=Cw_zero_p value=3f m=1}
C {lab_pin.sym} 1100.0 1370.0 0 0 {name=l147 lab=zero_p}
C {lab_pin.sym} 1100.0 1430.0 0 0 {name=l148 lab=gnd}
C {capa.sym} 1320 1400 0 0 {name=Cw_zero_n value=3f m=1}
C {lab_pin.sym} 1320.0 1370.0 0 0 {name=l149 lab=zero_n}
C {lab_pin.sym} 1320.0 1430.0 0 0 {name=l150 lab=gnd}
C {capa.sym} 1540 1400 0 0 {name=Cw_tail_p value=6f m=1}
C {lab_pin.sym} 1540.0 1370.0 0 0 {name=l151 lab=tail_p}
C {lab_pin.sym} 1540.0 1430.0 0 0 {name=l152 lab=gnd}
C {capa.sym} 0 1620 0 0 {name=Cw_tail_n value=6f m=1}
C {lab_pin.sym} 0.0 1590.0 0 0 {name=l153 lab=tail_n}
C {lab_pin.sym} 0.0 1650.0 0 0 {name=l154 lab=gnd}
C {capa.sym} 220 1620 0 0 {name=Cw_vcas_main value=8f m=1}
C {lab_pin.sym} 220.0 1590.0 0 0 {name=l155 lab=vcas_main}
C {lab_pin.sym} 220.0 1650.0 0 0 {name=l156 lab=gnd}
C {capa.sym} 440 1620 0 0 {name=Cw_vcas_zero value=8f m=1}
C {lab_pin.sym} 440.0 1590.0 0 0 {name=l157 lab=vcas_zero}
C {lab_pin.sym} 440.0 1650.0 0 0 {name=l158 lab=gnd}
C {capa.sym} 660 1620 0 0 {name=Cw_cal_zero_n value=2f m=1}
C {lab_pin.sym} 660.0 1590.0 0 0 {name=l159 lab=cal_zero_n}
C {lab_pin.sym} 660.0 1650.0 0 0 {name=l160 lab=gnd}
