v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=clk_n}
C {opin.sym} -150 60 0 0 {name=p3 lab=i_p}
C {opin.sym} -150 90 0 0 {name=p4 lab=i_n}
C {opin.sym} -150 120 0 0 {name=p5 lab=q_p}
C {opin.sym} -150 150 0 0 {name=p6 lab=q_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbn}
C {iopin.sym} -150 210 0 0 {name=p8 lab=vcc}
C {iopin.sym} -150 240 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=ck_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/rppd.sym} 220 300 0 0 {name=RFp w=500n l=17u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l5 lab=ck_p}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l6 lab=gnd}
T {clock shifted one vbe, about 0.18 mA} 180 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 440 300 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 270.0 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 420.0 300.0 0 0 {name=l8 lab=clk_n}
C {lab_pin.sym} 460.0 330.0 0 1 {name=l9 lab=ck_n}
C {lab_pin.sym} 460.0 300.0 0 1 {name=l10 lab=gnd}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RFn w=500n l=17u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=ck_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {capa.sym} 880 300 0 0 {name=Cw_ck_p value=3f m=1}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l13 lab=ck_p}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l14 lab=gnd}
C {capa.sym} 1100 300 0 0 {name=Cw_ck_n value=3f m=1}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l15 lab=ck_n}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l16 lab=gnd}
C {sg13g2_pr/rppd.sym} 1320 300 0 0 {name=RLmp w=1000n l=3.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 270.0 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 1320.0 330.0 0 0 {name=l18 lab=i_p}
T {master, open while clk low, 0.35 mA into 860 ohm} 1280 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 300 0 0 {name=RLmn w=1000n l=3.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540.0 270.0 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 1540.0 330.0 0 0 {name=l20 lab=i_n}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Qm1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l21 lab=i_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l22 lab=q_n}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l23 lab=et_m}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 520 0 0 {name=Qm2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l25 lab=i_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l26 lab=q_p}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l27 lab=et_m}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 520 0 0 {name=Qm3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l29 lab=i_n}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l30 lab=i_p}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l31 lab=eh_m}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 520 0 0 {name=Qm4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l33 lab=i_p}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l34 lab=i_n}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l35 lab=eh_m}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 520 0 0 {name=Qm5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l37 lab=et_m}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l38 lab=ck_n}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l39 lab=tail_m}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 520 0 0 {name=Qm6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 490.0 0 1 {name=l41 lab=eh_m}
C {lab_pin.sym} 1080.0 520.0 0 0 {name=l42 lab=ck_p}
C {lab_pin.sym} 1120.0 550.0 0 1 {name=l43 lab=tail_m}
C {lab_pin.sym} 1120.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=Mm w=10u l=500n ng=2 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1340.0 490.0 0 1 {name=l45 lab=tail_m}
C {lab_pin.sym} 1300.0 520.0 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1340.0 550.0 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 1340.0 520.0 0 1 {name=l48 lab=gnd}
C {capa.sym} 1540 520 0 0 {name=Cw_i_p value=2f m=1}
C {lab_pin.sym} 1540.0 490.0 0 0 {name=l49 lab=i_p}
C {lab_pin.sym} 1540.0 550.0 0 0 {name=l50 lab=gnd}
C {capa.sym} 0 740 0 0 {name=Cw_i_n value=2f m=1}
C {lab_pin.sym} 0.0 710.0 0 0 {name=l51 lab=i_n}
C {lab_pin.sym} 0.0 770.0 0 0 {name=l52 lab=gnd}
C {capa.sym} 220 740 0 0 {name=Cw_tail_m value=1f m=1}
C {lab_pin.sym} 220.0 710.0 0 0 {name=l53 lab=tail_m}
C {lab_pin.sym} 220.0 770.0 0 0 {name=l54 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 740 0 0 {name=RLsp w=1000n l=3.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 710.0 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 440.0 770.0 0 0 {name=l56 lab=q_p}
T {slave, open while clk high} 400 785 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 740 0 0 {name=RLsn w=1000n l=3.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 710.0 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 660.0 770.0 0 0 {name=l58 lab=q_n}
C {sg13g2_pr/npn13G2.sym} 880 740 0 0 {name=Qs1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l59 lab=q_n}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l60 lab=i_p}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l61 lab=et_s}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1100 740 0 0 {name=Qs2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l63 lab=q_p}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l64 lab=i_n}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l65 lab=et_s}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1320 740 0 0 {name=Qs3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 710.0 0 1 {name=l67 lab=q_n}
C {lab_pin.sym} 1300.0 740.0 0 0 {name=l68 lab=q_p}
C {lab_pin.sym} 1340.0 770.0 0 1 {name=l69 lab=eh_s}
C {lab_pin.sym} 1340.0 740.0 0 1 {name=l70 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 740 0 0 {name=Qs4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 710.0 0 1 {name=l71 lab=q_p}
C {lab_pin.sym} 1520.0 740.0 0 0 {name=l72 lab=q_n}
C {lab_pin.sym} 1560.0 770.0 0 1 {name=l73 lab=eh_s}
C {lab_pin.sym} 1560.0 740.0 0 1 {name=l74 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 960 0 0 {name=Qs5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 930.0 0 1 {name=l75 lab=et_s}
C {lab_pin.sym} -20.0 960.0 0 0 {name=l76 lab=ck_p}
C {lab_pin.sym} 20.0 990.0 0 1 {name=l77 lab=tail_s}
C {lab_pin.sym} 20.0 960.0 0 1 {name=l78 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 960 0 0 {name=Qs6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 930.0 0 1 {name=l79 lab=eh_s}
C {lab_pin.sym} 200.0 960.0 0 0 {name=l80 lab=ck_n}
C {lab_pin.sym} 240.0 990.0 0 1 {name=l81 lab=tail_s}
C {lab_pin.sym} 240.0 960.0 0 1 {name=l82 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=Ms w=10u l=500n ng=2 m=3 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 460.0 930.0 0 1 {name=l83 lab=tail_s}
C {lab_pin.sym} 420.0 960.0 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 460.0 990.0 0 1 {name=l85 lab=gnd}
C {lab_pin.sym} 460.0 960.0 0 1 {name=l86 lab=gnd}
C {capa.sym} 660 960 0 0 {name=Cw_q_p value=2f m=1}
C {lab_pin.sym} 660.0 930.0 0 0 {name=l87 lab=q_p}
C {lab_pin.sym} 660.0 990.0 0 0 {name=l88 lab=gnd}
C {capa.sym} 880 960 0 0 {name=Cw_q_n value=2f m=1}
C {lab_pin.sym} 880.0 930.0 0 0 {name=l89 lab=q_n}
C {lab_pin.sym} 880.0 990.0 0 0 {name=l90 lab=gnd}
C {capa.sym} 1100 960 0 0 {name=Cw_tail_s value=1f m=1}
C {lab_pin.sym} 1100.0 930.0 0 0 {name=l91 lab=tail_s}
C {lab_pin.sym} 1100.0 990.0 0 0 {name=l92 lab=gnd}
