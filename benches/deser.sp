deser testbench, 10 Gb/s prbs7 through the cml 1:8 and the cmos 1:4 bank
.options klu
.include spice/cml_demux8.sp
.include spice/cmos_demux32.sp

* supplies ramped from zero
vcc vcc 0 pwl(0 0 0.5n {vcc})
vdd vdd 0 pwl(0 0 0.5n {vdd})
vccd vccd 0 pwl(0 0 0.5n {vcc})
vccm vccm 0 pwl(0 0 0.5n {vcc})
vddm vddm 0 pwl(0 0 0.5n {vdd})
iref 0 iref 50u
xbias iref 0 vbn vcc vdd 0 bias

* sources ride on vcc so that they ramp with it

* 10 GHz clock from a 50 ohm source, rising crossings at 10 ps + n 100 ps
vclkp clks_p vcc pulse(-0.3 0 0 20p 20p 30p 100p)
vclkn clks_n vcc pulse(0 -0.3 0 20p 20p 30p 100p)
rclkp clks_p clk_p 50
rclkn clks_n clk_n 50

* retimed prbs7 data, crossings 20 ps after each rising clock crossing
vdp ds_p vcc pwl(
+ 0.0p -0.3 620.0p -0.3 640.0p 0 720.0p 0 740.0p -0.3 1220.0p -0.3 1240.0p 0 1420.0p 0 1440.0p -0.3
+ 1820.0p -0.3 1840.0p 0 1920.0p 0 1940.0p -0.3 2020.0p -0.3 2040.0p 0 2120.0p 0 2140.0p -0.3
+ 2420.0p -0.3 2440.0p 0 2820.0p 0 2840.0p -0.3 3020.0p -0.3 3040.0p 0 3120.0p 0 3140.0p -0.3
+ 3420.0p -0.3 3440.0p 0 3520.0p 0 3540.0p -0.3 3620.0p -0.3 3640.0p 0 3820.0p 0 3840.0p -0.3
+ 4020.0p -0.3 4040.0p 0 4320.0p 0 4340.0p -0.3 4420.0p -0.3 4440.0p 0 4520.0p 0 4540.0p -0.3
+ 4620.0p -0.3 4640.0p 0 4720.0p 0 4740.0p -0.3 4920.0p -0.3 4940.0p 0 5420.0p 0 5440.0p -0.3
+ 5520.0p -0.3 5540.0p 0 5620.0p 0 5640.0p -0.3 6020.0p -0.3 6040.0p 0 6320.0p 0 6340.0p -0.3
+ 6620.0p -0.3 6640.0p 0 6720.0p 0 6740.0p -0.3 6920.0p -0.3 6940.0p 0 7020.0p 0 7040.0p -0.3
+ 7220.0p -0.3 7240.0p 0 7420.0p 0 7440.0p -0.3 7520.0p -0.3 7540.0p 0 7720.0p 0 7740.0p -0.3
+ 7820.0p -0.3 7840.0p 0 7920.0p 0 7940.0p -0.3 8020.0p -0.3 8040.0p 0 8220.0p 0 8240.0p -0.3
+ 8320.0p -0.3 8340.0p 0 8720.0p 0 8740.0p -0.3 8820.0p -0.3 8840.0p 0 9020.0p 0 9040.0p -0.3
+ 9320.0p -0.3 9340.0p 0 9520.0p 0 9540.0p -0.3 9620.0p -0.3 9640.0p 0 9720.0p 0 9740.0p -0.3
+ 9920.0p -0.3 9940.0p 0 10020.0p 0 10040.0p -0.3 10120.0p -0.3 10140.0p 0 10420.0p 0 10440.0p -0.3
+ 10520.0p -0.3 10540.0p 0 10820.0p 0 10840.0p -0.3 11020.0p -0.3 11040.0p 0 11220.0p 0 11240.0p -0.3
+ 11420.0p -0.3 11440.0p 0 11520.0p 0 11540.0p -0.3 11620.0p -0.3 11640.0p 0 11720.0p 0 11740.0p -0.3
+ 11820.0p -0.3 11840.0p 0 11920.0p 0 11940.0p -0.3 12020.0p -0.3 12040.0p 0 12720.0p 0 12740.0p -0.3
+ 13320.0p -0.3 13340.0p 0 13420.0p 0 13440.0p -0.3 13920.0p -0.3 13940.0p 0 14120.0p 0 14140.0p -0.3
+ 14520.0p -0.3 14540.0p 0 14620.0p 0 14640.0p -0.3 14720.0p -0.3 14740.0p 0 14820.0p 0 14840.0p -0.3
+ 15120.0p -0.3 15140.0p 0 15520.0p 0 15540.0p -0.3 15720.0p -0.3 15740.0p 0 15820.0p 0 15840.0p -0.3
+ 16120.0p -0.3 16140.0p 0 16220.0p 0 16240.0p -0.3 16320.0p -0.3 16340.0p 0 16520.0p 0 16540.0p -0.3
+ 16720.0p -0.3 16740.0p 0 17020.0p 0 17040.0p -0.3 17120.0p -0.3 17140.0p 0 17220.0p 0 17240.0p -0.3
+ 17320.0p -0.3 17340.0p 0 17420.0p 0 17440.0p -0.3 17620.0p -0.3 17640.0p 0 18120.0p 0 18140.0p -0.3
+ 18220.0p -0.3 18240.0p 0 18320.0p 0 18340.0p -0.3 18720.0p -0.3 18740.0p 0 19020.0p 0 19040.0p -0.3
+ 19320.0p -0.3 19340.0p 0 19420.0p 0 19440.0p -0.3 19620.0p -0.3 19640.0p 0 19720.0p 0 19740.0p -0.3
+ 19920.0p -0.3 19940.0p 0 20120.0p 0 20140.0p -0.3 20220.0p -0.3 20240.0p 0 20420.0p 0 20440.0p -0.3
+ 20520.0p -0.3 20540.0p 0 20620.0p 0 20640.0p -0.3 20720.0p -0.3 20740.0p 0 20920.0p 0 20940.0p -0.3
+ 21020.0p -0.3 21040.0p 0 21420.0p 0 21440.0p -0.3 21520.0p -0.3 21540.0p 0 21720.0p 0 21740.0p -0.3
+ 22020.0p -0.3 22040.0p 0 22220.0p 0 22240.0p -0.3 22320.0p -0.3 22340.0p 0 22420.0p 0 22440.0p -0.3
+ 22620.0p -0.3 22640.0p 0 22720.0p 0 22740.0p -0.3 22820.0p -0.3 22840.0p 0 23120.0p 0 23140.0p -0.3
+ 23220.0p -0.3 23240.0p 0 23520.0p 0 23540.0p -0.3 23720.0p -0.3 23740.0p 0 23920.0p 0 23940.0p -0.3
+ 24120.0p -0.3 24140.0p 0 24220.0p 0 24240.0p -0.3 24320.0p -0.3 24340.0p 0 24420.0p 0 24440.0p -0.3
+ 24520.0p -0.3 24540.0p 0 24620.0p 0 24640.0p -0.3 24720.0p -0.3 24740.0p 0 25420.0p 0 25440.0p -0.3
+ 26020.0p -0.3 26040.0p 0 26120.0p 0 26140.0p -0.3 26620.0p -0.3 26640.0p 0 26820.0p 0 26840.0p -0.3
+ 27220.0p -0.3 27240.0p 0 27320.0p 0 27340.0p -0.3 27420.0p -0.3 27440.0p 0 27520.0p 0 27540.0p -0.3
+ 27820.0p -0.3 27840.0p 0 28220.0p 0 28240.0p -0.3 28420.0p -0.3 28440.0p 0 28520.0p 0 28540.0p -0.3
+ 28820.0p -0.3 28840.0p 0 28920.0p 0 28940.0p -0.3 29020.0p -0.3 29040.0p 0 29220.0p 0 29240.0p -0.3
+ 29420.0p -0.3 29440.0p 0 29720.0p 0 29740.0p -0.3 29820.0p -0.3 29840.0p 0 29920.0p 0 29940.0p -0.3
+ 30020.0p -0.3 30040.0p 0)
vdn ds_n vcc pwl(
+ 0.0p 0 620.0p 0 640.0p -0.3 720.0p -0.3 740.0p 0 1220.0p 0 1240.0p -0.3 1420.0p -0.3 1440.0p 0
+ 1820.0p 0 1840.0p -0.3 1920.0p -0.3 1940.0p 0 2020.0p 0 2040.0p -0.3 2120.0p -0.3 2140.0p 0
+ 2420.0p 0 2440.0p -0.3 2820.0p -0.3 2840.0p 0 3020.0p 0 3040.0p -0.3 3120.0p -0.3 3140.0p 0
+ 3420.0p 0 3440.0p -0.3 3520.0p -0.3 3540.0p 0 3620.0p 0 3640.0p -0.3 3820.0p -0.3 3840.0p 0
+ 4020.0p 0 4040.0p -0.3 4320.0p -0.3 4340.0p 0 4420.0p 0 4440.0p -0.3 4520.0p -0.3 4540.0p 0
+ 4620.0p 0 4640.0p -0.3 4720.0p -0.3 4740.0p 0 4920.0p 0 4940.0p -0.3 5420.0p -0.3 5440.0p 0
+ 5520.0p 0 5540.0p -0.3 5620.0p -0.3 5640.0p 0 6020.0p 0 6040.0p -0.3 6320.0p -0.3 6340.0p 0
+ 6620.0p 0 6640.0p -0.3 6720.0p -0.3 6740.0p 0 6920.0p 0 6940.0p -0.3 7020.0p -0.3 7040.0p 0
+ 7220.0p 0 7240.0p -0.3 7420.0p -0.3 7440.0p 0 7520.0p 0 7540.0p -0.3 7720.0p -0.3 7740.0p 0
+ 7820.0p 0 7840.0p -0.3 7920.0p -0.3 7940.0p 0 8020.0p 0 8040.0p -0.3 8220.0p -0.3 8240.0p 0
+ 8320.0p 0 8340.0p -0.3 8720.0p -0.3 8740.0p 0 8820.0p 0 8840.0p -0.3 9020.0p -0.3 9040.0p 0
+ 9320.0p 0 9340.0p -0.3 9520.0p -0.3 9540.0p 0 9620.0p 0 9640.0p -0.3 9720.0p -0.3 9740.0p 0
+ 9920.0p 0 9940.0p -0.3 10020.0p -0.3 10040.0p 0 10120.0p 0 10140.0p -0.3 10420.0p -0.3 10440.0p 0
+ 10520.0p 0 10540.0p -0.3 10820.0p -0.3 10840.0p 0 11020.0p 0 11040.0p -0.3 11220.0p -0.3 11240.0p 0
+ 11420.0p 0 11440.0p -0.3 11520.0p -0.3 11540.0p 0 11620.0p 0 11640.0p -0.3 11720.0p -0.3 11740.0p 0
+ 11820.0p 0 11840.0p -0.3 11920.0p -0.3 11940.0p 0 12020.0p 0 12040.0p -0.3 12720.0p -0.3 12740.0p 0
+ 13320.0p 0 13340.0p -0.3 13420.0p -0.3 13440.0p 0 13920.0p 0 13940.0p -0.3 14120.0p -0.3 14140.0p 0
+ 14520.0p 0 14540.0p -0.3 14620.0p -0.3 14640.0p 0 14720.0p 0 14740.0p -0.3 14820.0p -0.3 14840.0p 0
+ 15120.0p 0 15140.0p -0.3 15520.0p -0.3 15540.0p 0 15720.0p 0 15740.0p -0.3 15820.0p -0.3 15840.0p 0
+ 16120.0p 0 16140.0p -0.3 16220.0p -0.3 16240.0p 0 16320.0p 0 16340.0p -0.3 16520.0p -0.3 16540.0p 0
+ 16720.0p 0 16740.0p -0.3 17020.0p -0.3 17040.0p 0 17120.0p 0 17140.0p -0.3 17220.0p -0.3 17240.0p 0
+ 17320.0p 0 17340.0p -0.3 17420.0p -0.3 17440.0p 0 17620.0p 0 17640.0p -0.3 18120.0p -0.3 18140.0p 0
+ 18220.0p 0 18240.0p -0.3 18320.0p -0.3 18340.0p 0 18720.0p 0 18740.0p -0.3 19020.0p -0.3 19040.0p 0
+ 19320.0p 0 19340.0p -0.3 19420.0p -0.3 19440.0p 0 19620.0p 0 19640.0p -0.3 19720.0p -0.3 19740.0p 0
+ 19920.0p 0 19940.0p -0.3 20120.0p -0.3 20140.0p 0 20220.0p 0 20240.0p -0.3 20420.0p -0.3 20440.0p 0
+ 20520.0p 0 20540.0p -0.3 20620.0p -0.3 20640.0p 0 20720.0p 0 20740.0p -0.3 20920.0p -0.3 20940.0p 0
+ 21020.0p 0 21040.0p -0.3 21420.0p -0.3 21440.0p 0 21520.0p 0 21540.0p -0.3 21720.0p -0.3 21740.0p 0
+ 22020.0p 0 22040.0p -0.3 22220.0p -0.3 22240.0p 0 22320.0p 0 22340.0p -0.3 22420.0p -0.3 22440.0p 0
+ 22620.0p 0 22640.0p -0.3 22720.0p -0.3 22740.0p 0 22820.0p 0 22840.0p -0.3 23120.0p -0.3 23140.0p 0
+ 23220.0p 0 23240.0p -0.3 23520.0p -0.3 23540.0p 0 23720.0p 0 23740.0p -0.3 23920.0p -0.3 23940.0p 0
+ 24120.0p 0 24140.0p -0.3 24220.0p -0.3 24240.0p 0 24320.0p 0 24340.0p -0.3 24420.0p -0.3 24440.0p 0
+ 24520.0p 0 24540.0p -0.3 24620.0p -0.3 24640.0p 0 24720.0p 0 24740.0p -0.3 25420.0p -0.3 25440.0p 0
+ 26020.0p 0 26040.0p -0.3 26120.0p -0.3 26140.0p 0 26620.0p 0 26640.0p -0.3 26820.0p -0.3 26840.0p 0
+ 27220.0p 0 27240.0p -0.3 27320.0p -0.3 27340.0p 0 27420.0p 0 27440.0p -0.3 27520.0p -0.3 27540.0p 0
+ 27820.0p 0 27840.0p -0.3 28220.0p -0.3 28240.0p 0 28420.0p 0 28440.0p -0.3 28520.0p -0.3 28540.0p 0
+ 28820.0p 0 28840.0p -0.3 28920.0p -0.3 28940.0p 0 29020.0p 0 29040.0p -0.3 29220.0p -0.3 29240.0p 0
+ 29420.0p 0 29440.0p -0.3 29720.0p -0.3 29740.0p 0 29820.0p 0 29840.0p -0.3 29920.0p -0.3 29940.0p 0
+ 30020.0p 0 30040.0p -0.3)
rdp ds_p d_p 50
rdn ds_n d_n 50

* pd from the logic, released at 4 ns
vpd pds 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
xpd1 pds pdb vdd 0 drive_inv
xpd2 pdb pd vdd 0 drive_inv

* device under test
xd8 d_p d_n clk_p clk_n b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n
+ c_p c_n vbn vccd 0 cml_demux8
xd32 b0_p b0_n b1_p b1_n b2_p b2_n b3_p b3_n b4_p b4_n b5_p b5_n b6_p b6_n b7_p b7_n c_p c_n pd
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vbn vccm vddm 0 cmos_demux32

* logic inputs as loads
xload0 bus0 nc0 vdd 0 load_inv
xload1 bus1 nc1 vdd 0 load_inv
xload2 bus2 nc2 vdd 0 load_inv
xload3 bus3 nc3 vdd 0 load_inv
xload4 bus4 nc4 vdd 0 load_inv
xload5 bus5 nc5 vdd 0 load_inv
xload6 bus6 nc6 vdd 0 load_inv
xload7 bus7 nc7 vdd 0 load_inv
xload8 bus8 nc8 vdd 0 load_inv
xload9 bus9 nc9 vdd 0 load_inv
xload10 bus10 nc10 vdd 0 load_inv
xload11 bus11 nc11 vdd 0 load_inv
xload12 bus12 nc12 vdd 0 load_inv
xload13 bus13 nc13 vdd 0 load_inv
xload14 bus14 nc14 vdd 0 load_inv
xload15 bus15 nc15 vdd 0 load_inv
xload16 bus16 nc16 vdd 0 load_inv
xload17 bus17 nc17 vdd 0 load_inv
xload18 bus18 nc18 vdd 0 load_inv
xload19 bus19 nc19 vdd 0 load_inv
xload20 bus20 nc20 vdd 0 load_inv
xload21 bus21 nc21 vdd 0 load_inv
xload22 bus22 nc22 vdd 0 load_inv
xload23 bus23 nc23 vdd 0 load_inv
xload24 bus24 nc24 vdd 0 load_inv
xload25 bus25 nc25 vdd 0 load_inv
xload26 bus26 nc26 vdd 0 load_inv
xload27 bus27 nc27 vdd 0 load_inv
xload28 bus28 nc28 vdd 0 load_inv
xload29 bus29 nc29 vdd 0 load_inv
xload30 bus30 nc30 vdd 0 load_inv
xload31 bus31 nc31 vdd 0 load_inv
xloadc clk4 nclk4 vdd 0 load_inv
xloadg0 gray0 ng0 vdd 0 load_inv
xloadg1 gray1 ng1 vdd 0 load_inv

.subckt drive_inv a y vdd gnd
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn y a gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt load_inv a y vdd gnd
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw y gnd 2f
.ends

* the run starts from initial conditions, because the operating point does not converge
* vbn is precharged for 1.5 ns, because iref through the bias cell takes tens of ns to charge the tail gates
vpre vpre 0 0.45
vpreon preon 0 pwl(0 1 1.5n 1 1.51n 0)
spre vbn vpre preon 0 precharge
.model precharge sw vt=0.5 ron=100 roff=1e12

.control
tran 5p 30n uic
meas tran i_cml avg i(vccd) from=10n to=30n
meas tran i_conv_vcc avg i(vccm) from=10n to=30n
meas tran i_cmos_vdd avg i(vddm) from=10n to=30n
let cml_demux8_ma = -1000 * i_cml
let cmos_demux32_vcc_ma = -1000 * i_conv_vcc
let cmos_demux32_vdd_ma = -1000 * i_cmos_vdd
print cml_demux8_ma cmos_demux32_vcc_ma cmos_demux32_vdd_ma
let sim_ui = 300
print sim_ui

* highest voltage on a converter's tail device, the only lv device that meets vcc levels
meas tran lv_tail_max_v max v(xd32.xconvc.t)
foreach tail xd32.xconv0.t xd32.xconv1.t xd32.xconv2.t xd32.xconv3.t xd32.xconv4.t xd32.xconv5.t xd32.xconv6.t xd32.xconv7.t
  meas tran tail_top max v($tail)
  if tail_top > lv_tail_max_v
    let lv_tail_max_v = tail_top
  end
end
print lv_tail_max_v

set wr_singlescale
set wr_vecnames
wrdata deser_bus.txt v(clk4) v(gray0) v(gray1) v(vbn) v(clk_p)-v(clk_n) v(d_p)-v(d_n) v(xd32.clk) v(xd32.dc0) v(xd32.dc1) v(xd32.dc2) v(xd32.dc3) v(xd32.dc4) v(xd32.dc5) v(xd32.dc6) v(xd32.dc7) v(xd32.window0) v(xd32.window1) v(xd32.window2) v(xd32.window3) v(xd32.xdm4_0.d_p) v(xd32.xdm4_0.d_n) v(xd32.xdm4_1.d_p) v(xd32.xdm4_1.d_n) v(xd32.xdm4_2.d_p) v(xd32.xdm4_2.d_n) v(xd32.xdm4_3.d_p) v(xd32.xdm4_3.d_n) v(xd32.xdm4_4.d_p) v(xd32.xdm4_4.d_n) v(xd32.xdm4_5.d_p) v(xd32.xdm4_5.d_n) v(xd32.xdm4_6.d_p) v(xd32.xdm4_6.d_n) v(xd32.xdm4_7.d_p) v(xd32.xdm4_7.d_n) v(pd) v(xd8.c5_p)-v(xd8.c5_n) v(xd8.c25_p)-v(xd8.c25_n) v(c_p)-v(c_n) v(xd8.xdm1.ck_p)-v(xd8.xdm1.ck_n) v(xd8.xdm2e.ck_p)-v(xd8.xdm2e.ck_n) v(xd8.xdm3ee.ck_p)-v(xd8.xdm3ee.ck_n) v(xd8.s1e_p)-v(xd8.s1e_n) v(xd8.s1o_p)-v(xd8.s1o_n) v(xd8.s2ee_p)-v(xd8.s2ee_n) v(b0_p)-v(b0_n) v(bus0) v(bus1) v(bus2) v(bus3) v(bus4) v(bus5) v(bus6) v(bus7) v(bus8) v(bus9) v(bus10) v(bus11) v(bus12) v(bus13) v(bus14) v(bus15) v(bus16) v(bus17) v(bus18) v(bus19) v(bus20) v(bus21) v(bus22) v(bus23) v(bus24) v(bus25) v(bus26) v(bus27) v(bus28) v(bus29) v(bus30) v(bus31)
.endc
.end
