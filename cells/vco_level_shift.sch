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
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 270.0 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0.0 330.0 0 0 {name=l2 lab=out_p}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 220.0 270.0 0 0 {name=l3 lab=in_n}
C {lab_pin.sym} 220.0 330.0 0 0 {name=l4 lab=out_n}
C {sg13g2_pr/rppd.sym} 440 300 0 0 {name=R1 w=500n l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440.0 270.0 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 440.0 330.0 0 0 {name=l6 lab=out_p}
C {sg13g2_pr/rppd.sym} 660 300 0 0 {name=R2 w=500n l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660.0 270.0 0 0 {name=l7 lab=bias}
C {lab_pin.sym} 660.0 330.0 0 0 {name=l8 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=M1 w=10u l=500n ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=3.4p ad=1.9p ps=21.36u pd=10.76u"}
C {lab_pin.sym} 900.0 270.0 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 860.0 300.0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 900.0 330.0 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 900.0 300.0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M2 w=8u l=500n ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {lab_pin.sym} 1120.0 330.0 0 1 {name=l13 lab=mirror}
C {lab_pin.sym} 1080.0 300.0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1120.0 270.0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1120.0 300.0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 300 0 0 {name=M3 w=32u l=500n ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {lab_pin.sym} 1340.0 330.0 0 1 {name=l17 lab=bias}
C {lab_pin.sym} 1300.0 300.0 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 1340.0 270.0 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1340.0 300.0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 300 0 0 {name=M4 w=3u l=130n ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {lab_pin.sym} 1560.0 270.0 0 1 {name=l21 lab=bias}
C {lab_pin.sym} 1520.0 300.0 0 0 {name=l22 lab=bias}
C {lab_pin.sym} 1560.0 330.0 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1560.0 300.0 0 1 {name=l24 lab=gnd}
T {quarter of one detector pair device at 400 uA} 1500 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0.0 490.0 0 0 {name=l25 lab=bias}
C {lab_pin.sym} 0.0 550.0 0 0 {name=l26 lab=gnd}
C {capa.sym} 220 520 0 0 {name=Cw_bias value=5f m=1}
C {lab_pin.sym} 220.0 490.0 0 0 {name=l27 lab=bias}
C {lab_pin.sym} 220.0 550.0 0 0 {name=l28 lab=gnd}
C {capa.sym} 440 520 0 0 {name=Cw_mirror value=3f m=1}
C {lab_pin.sym} 440.0 490.0 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} 440.0 550.0 0 0 {name=l30 lab=gnd}
C {capa.sym} 660 520 0 0 {name=Cw_out_p value=2f m=1}
C {lab_pin.sym} 660.0 490.0 0 0 {name=l31 lab=out_p}
C {lab_pin.sym} 660.0 550.0 0 0 {name=l32 lab=gnd}
C {capa.sym} 880 520 0 0 {name=Cw_out_n value=2f m=1}
C {lab_pin.sym} 880.0 490.0 0 0 {name=l33 lab=out_n}
C {lab_pin.sym} 880.0 550.0 0 0 {name=l34 lab=gnd}
