v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d_p}
C {ipin.sym} -300 30 0 0 {name=p2 lab=d_n}
C {ipin.sym} -300 60 0 0 {name=p3 lab=clk_p}
C {ipin.sym} -300 90 0 0 {name=p4 lab=clk_n}
C {opin.sym} -150 120 0 0 {name=p5 lab=q_p}
C {opin.sym} -150 150 0 0 {name=p6 lab=q_n}
C {ipin.sym} -300 180 0 0 {name=p7 lab=vbn}
C {iopin.sym} -150 210 0 0 {name=p8 lab=vcc}
C {iopin.sym} -150 240 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=clk_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=cs_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
T {clock follower, 0.3 mA} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=clk_n}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=cs_n}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=RB1 w=1000n l=21.13u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l9 lab=cs_p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l10 lab=gnd}
T {resistor bias, the follower output is too high for an lv sink} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RB2 w=1000n l=21.13u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=cs_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=RM1 w=2u l=1.67u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l14 lab=m_p}
T {300 mV swing at 1.2 mA} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RM2 w=2u l=1.67u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l16 lab=m_n}
C {sg13g2_pr/npn13G2.sym} 1320 300 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l17 lab=m_n}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l18 lab=d_p}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l19 lab=mt}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 300 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l21 lab=m_p}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l22 lab=d_n}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l23 lab=mt}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QM3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l25 lab=m_n}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l26 lab=m_p}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l27 lab=mh}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l28 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 520 0 0 {name=QM4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 490.0 0 1 {name=l29 lab=m_p}
C {lab_pin.sym} 200.0 520.0 0 0 {name=l30 lab=m_n}
C {lab_pin.sym} 240.0 550.0 0 1 {name=l31 lab=mh}
C {lab_pin.sym} 240.0 520.0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 520 0 0 {name=QM5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 490.0 0 1 {name=l33 lab=mt}
C {lab_pin.sym} 420.0 520.0 0 0 {name=l34 lab=cs_n}
C {lab_pin.sym} 460.0 550.0 0 1 {name=l35 lab=mtail}
C {lab_pin.sym} 460.0 520.0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 520 0 0 {name=QM6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 490.0 0 1 {name=l37 lab=mh}
C {lab_pin.sym} 640.0 520.0 0 0 {name=l38 lab=cs_p}
C {lab_pin.sym} 680.0 550.0 0 1 {name=l39 lab=mtail}
C {lab_pin.sym} 680.0 520.0 0 1 {name=l40 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=MM7 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 490.0 0 1 {name=l41 lab=mtail}
C {lab_pin.sym} 860.0 520.0 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 900.0 550.0 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 900.0 520.0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 520 0 0 {name=RS3 w=2u l=1.67u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l46 lab=q_p}
C {sg13g2_pr/rppd.sym} 1320 520 0 0 {name=RS4 w=2u l=1.67u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320.0 490.0 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 1320.0 550.0 0 0 {name=l48 lab=q_n}
C {sg13g2_pr/npn13G2.sym} 1540 520 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 490.0 0 1 {name=l49 lab=q_n}
C {lab_pin.sym} 1520.0 520.0 0 0 {name=l50 lab=m_p}
C {lab_pin.sym} 1560.0 550.0 0 1 {name=l51 lab=st}
C {lab_pin.sym} 1560.0 520.0 0 1 {name=l52 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 740 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 710.0 0 1 {name=l53 lab=q_p}
C {lab_pin.sym} -20.0 740.0 0 0 {name=l54 lab=m_n}
C {lab_pin.sym} 20.0 770.0 0 1 {name=l55 lab=st}
C {lab_pin.sym} 20.0 740.0 0 1 {name=l56 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 220 740 0 0 {name=QS3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 710.0 0 1 {name=l57 lab=q_n}
C {lab_pin.sym} 200.0 740.0 0 0 {name=l58 lab=q_p}
C {lab_pin.sym} 240.0 770.0 0 1 {name=l59 lab=sh}
C {lab_pin.sym} 240.0 740.0 0 1 {name=l60 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 440 740 0 0 {name=QS4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 460.0 710.0 0 1 {name=l61 lab=q_p}
C {lab_pin.sym} 420.0 740.0 0 0 {name=l62 lab=q_n}
C {lab_pin.sym} 460.0 770.0 0 1 {name=l63 lab=sh}
C {lab_pin.sym} 460.0 740.0 0 1 {name=l64 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 660 740 0 0 {name=QS5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 680.0 710.0 0 1 {name=l65 lab=st}
C {lab_pin.sym} 640.0 740.0 0 0 {name=l66 lab=cs_p}
C {lab_pin.sym} 680.0 770.0 0 1 {name=l67 lab=stail}
C {lab_pin.sym} 680.0 740.0 0 1 {name=l68 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 880 740 0 0 {name=QS6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900.0 710.0 0 1 {name=l69 lab=sh}
C {lab_pin.sym} 860.0 740.0 0 0 {name=l70 lab=cs_n}
C {lab_pin.sym} 900.0 770.0 0 1 {name=l71 lab=stail}
C {lab_pin.sym} 900.0 740.0 0 1 {name=l72 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 740 0 0 {name=MS7 w=10u l=500n ng=2 m=12 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 1120.0 710.0 0 1 {name=l73 lab=stail}
C {lab_pin.sym} 1080.0 740.0 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 1120.0 770.0 0 1 {name=l75 lab=gnd}
C {lab_pin.sym} 1120.0 740.0 0 1 {name=l76 lab=gnd}
C {capa.sym} 1320 740 0 0 {name=Cw_m_p value=3f m=1}
C {lab_pin.sym} 1320.0 710.0 0 0 {name=l77 lab=m_p}
C {lab_pin.sym} 1320.0 770.0 0 0 {name=l78 lab=gnd}
C {capa.sym} 1540 740 0 0 {name=Cw_m_n value=3f m=1}
C {lab_pin.sym} 1540.0 710.0 0 0 {name=l79 lab=m_n}
C {lab_pin.sym} 1540.0 770.0 0 0 {name=l80 lab=gnd}
C {capa.sym} 0 960 0 0 {name=Cw_q_p value=2f m=1}
C {lab_pin.sym} 0.0 930.0 0 0 {name=l81 lab=q_p}
C {lab_pin.sym} 0.0 990.0 0 0 {name=l82 lab=gnd}
C {capa.sym} 220 960 0 0 {name=Cw_q_n value=2f m=1}
C {lab_pin.sym} 220.0 930.0 0 0 {name=l83 lab=q_n}
C {lab_pin.sym} 220.0 990.0 0 0 {name=l84 lab=gnd}
C {capa.sym} 440 960 0 0 {name=Cw_cs_p value=3f m=1}
C {lab_pin.sym} 440.0 930.0 0 0 {name=l85 lab=cs_p}
C {lab_pin.sym} 440.0 990.0 0 0 {name=l86 lab=gnd}
C {capa.sym} 660 960 0 0 {name=Cw_cs_n value=3f m=1}
C {lab_pin.sym} 660.0 930.0 0 0 {name=l87 lab=cs_n}
C {lab_pin.sym} 660.0 990.0 0 0 {name=l88 lab=gnd}
C {capa.sym} 880 960 0 0 {name=Cw_mt value=1f m=1}
C {lab_pin.sym} 880.0 930.0 0 0 {name=l89 lab=mt}
C {lab_pin.sym} 880.0 990.0 0 0 {name=l90 lab=gnd}
C {capa.sym} 1100 960 0 0 {name=Cw_mh value=1f m=1}
C {lab_pin.sym} 1100.0 930.0 0 0 {name=l91 lab=mh}
C {lab_pin.sym} 1100.0 990.0 0 0 {name=l92 lab=gnd}
C {capa.sym} 1320 960 0 0 {name=Cw_st value=1f m=1}
C {lab_pin.sym} 1320.0 930.0 0 0 {name=l93 lab=st}
C {lab_pin.sym} 1320.0 990.0 0 0 {name=l94 lab=gnd}
C {capa.sym} 1540 960 0 0 {name=Cw_sh value=1f m=1}
C {lab_pin.sym} 1540.0 930.0 0 0 {name=l95 lab=sh}
C {lab_pin.sym} 1540.0 990.0 0 0 {name=l96 lab=gnd}
C {capa.sym} 0 1180 0 0 {name=Cw_mtail value=1f m=1}
C {lab_pin.sym} 0.0 1150.0 0 0 {name=l97 lab=mtail}
C {lab_pin.sym} 0.0 1210.0 0 0 {name=l98 lab=gnd}
C {capa.sym} 220 1180 0 0 {name=Cw_stail value=1f m=1}
C {lab_pin.sym} 220.0 1150.0 0 0 {name=l99 lab=stail}
C {lab_pin.sym} 220.0 1210.0 0 0 {name=l100 lab=gnd}
