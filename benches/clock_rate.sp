clock rate testbench, cml 1.4 GHz clock through the clock converter and the cmos divider
.options klu
.include spice/cmos_demux32.sp

.param rate=1.4g swing=0.3 edge={0.2/rate}

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 iref 50u
xbias iref 0 vbn vcc vdd 0 bias

* clock from the last cml divider: 860 ohm load resistors, 0.3 V swing below vcc
vclkp cs_p vcc pulse({-swing} 0 1n {edge} {edge} {0.5/rate-edge} {1/rate})
vclkn cs_n vcc pulse(0 {-swing} 1n {edge} {edge} {0.5/rate-edge} {1/rate})
rclkp cs_p c_p 860
rclkn cs_n c_n 860

* data streams held, one level each
vdp ds_p vcc 0
vdn ds_n vcc {-swing}
rdp ds_p d_p 860
rdn ds_n d_n 860

* pd from the logic, released at 3 ns
vpd pds 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
xpd1 pds pdb vdd 0 drive_inv
xpd2 pdb pd vdd 0 drive_inv

* the whole bank, so the divider carries the eight 1:4 cells and their wire loads
xd32 d_p d_n d_p d_n d_p d_n d_p d_n d_p d_n d_p d_n d_p d_n d_p d_n c_p c_n pd
+ bus0 bus1 bus2 bus3 bus4 bus5 bus6 bus7 bus8 bus9 bus10 bus11 bus12 bus13 bus14 bus15
+ bus16 bus17 bus18 bus19 bus20 bus21 bus22 bus23 bus24 bus25 bus26 bus27 bus28 bus29 bus30 bus31
+ clk4 gray0 gray1 vbn vcc vdd 0 cmos_demux32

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

.control
tran 5p 42n

meas tran vdd_level find v(vdd) at=2n
let half = vdd_level / 2

* input period over 40 cycles of the source, from 10 ns on
let clock_in = v(c_p) - v(c_n)
meas tran in_first when clock_in=0 rise=1 from=10n
meas tran in_last when clock_in=0 rise=41 from=10n
let input_period = (in_last - in_first) / 40

* every clk4 period from 10 ns on, against four input periods; the least and largest
* start from the first period, so a failed measure leaves no figure
let k = 1
while k <= 9
  meas tran out_a when v(clk4)=$&half rise=$&k from=10n
  let next = k + 1
  meas tran out_b when v(clk4)=$&half rise=$&next from=10n
  let ratio = (out_b - out_a) / input_period
  if k < 1.5
    let ratio_min = ratio
    let ratio_max = ratio
  end
  if ratio < ratio_min
    let ratio_min = ratio
  end
  if ratio > ratio_max
    let ratio_max = ratio
  end
  let k = k + 1
end

* input edges counted over nine clk4 periods give the ratio as a whole number; a missing
* edge leaves in_edge or out_last undefined, so the run fails rather than print a count
meas tran out_first when v(clk4)=$&half rise=1 from=10n
meas tran out_last when v(clk4)=$&half rise=10 from=10n
let count = 0
let more = 1
let k = 1
while k <= 80
  if more > 0
    meas tran in_edge when clock_in=0 rise=$&k from=$&out_first
    if in_edge <= out_last
      let count = count + 1
    else
      let more = 0
    end
    unlet in_edge
  end
  let k = k + 1
end
let div_ratio = count / 9 + 0 * out_last

* each rising clk edge moves one flop's data input, which must settle before the next edge
let k = 1
while k <= 36
  meas tran edge_a when v(xd32.clk)=$&half rise=$&k from=10n
  let next = k + 1
  meas tran edge_b when v(xd32.clk)=$&half rise=$&next from=10n
  meas tran edge_fall when v(xd32.clk)=$&half fall=1 from=$&edge_a
  meas tran move0 when v(xd32.xdiv4.b_n)=$&half cross=1 from=$&edge_a
  meas tran move1 when v(xd32.xdiv4.qa)=$&half cross=1 from=$&edge_a
  let moved = move0
  if move1 < move0
    let moved = move1
  end
  let margin = edge_b - moved
  if k < 1.5
    let margin_min = margin
    let high_min = edge_fall - edge_a
    let low_min = edge_b - edge_fall
  end
  if margin < margin_min
    let margin_min = margin
  end
  if edge_fall - edge_a < high_min
    let high_min = edge_fall - edge_a
  end
  if edge_b - edge_fall < low_min
    let low_min = edge_b - edge_fall
  end
  let k = k + 1
end

let input_ghz = 1e-9 / input_period
let div_ratio_min = ratio_min
let div_ratio_max = ratio_max
let period_margin_ps = 1e12 * margin_min
let clk_high_min_ps = 1e12 * high_min
let clk_low_min_ps = 1e12 * low_min
print input_ghz div_ratio div_ratio_min div_ratio_max period_margin_ps clk_high_min_ps clk_low_min_ps
.endc
.end
