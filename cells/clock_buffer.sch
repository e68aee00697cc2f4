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
C {iopin.sym} -150 180 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20.0 270.0 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} -20.0 300.0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20.0 330.0 0 1 {name=l3 lab=f_p}
C {lab_pin.sym} 20.0 300.0 0 1 {name=l4 lab=gnd}
T {input follower, 0.2 mA} -40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 220 300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 240.0 270.0 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 200.0 300.0 0 0 {name=l6 lab=in_n}
C {lab_pin.sym} 240.0 330.0 0 1 {name=l7 lab=f_n}
C {lab_pin.sym} 240.0 300.0 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=RB1 w=1000n l=31.63u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l9 lab=f_p}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l10 lab=gnd}
T {resistor bias, the follower output is too high for an lv sink} 400 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=RB2 w=1000n l=31.63u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l11 lab=f_n}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=RL1 w=2u l=1.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880.0 270.0 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 880.0 330.0 0 0 {name=l14 lab=out_p}
T {300 mV swing at 1.6 mA} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RL2 w=2u l=1.2u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100.0 270.0 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 1100.0 330.0 0 0 {name=l16 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 1320 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l17 lab=out_n}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l18 lab=f_p}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1540 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l21 lab=out_p}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l22 lab=f_n}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MT w=10u l=500n ng=2 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 20.0 490.0 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20.0 520.0 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20.0 550.0 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 20.0 520.0 0 1 {name=l28 lab=gnd}
C {capa.sym} 220 520 0 0 {name=Cw_out_p value=2f m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l29 lab=out_p}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l30 lab=gnd}
C {capa.sym} 440 520 0 0 {name=Cw_out_n value=2f m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l31 lab=out_n}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l32 lab=gnd}
C {capa.sym} 660 520 0 0 {name=Cw_f_p value=2f m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l33 lab=f_p}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l34 lab=gnd}
C {capa.sym} 880 520 0 0 {name=Cw_f_n value=2f m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l35 lab=f_n}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l36 lab=gnd}
C {capa.sym} 1100 520 0 0 {name=Cw_tail value=1f m=1}
C {lab_pin.sym} 1100.0 490.0 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 1100.0 550.0 0 0 {name=l38 lab=gnd}
