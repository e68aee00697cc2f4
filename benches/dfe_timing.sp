dfe decision loop at 10 Gb/s with prbs7 data and h1
.options klu

.include spice/dfe.sp
.param tdat=30p h1code=15 trima=32 trimb=32
.csparam tdat_value={tdat}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref 0 vbn vcc vdd 0 bias

* clock and data around the cml common mode
Vcm cm 0 {vcc-0.15}
Vckp ckd_p cm pulse(-0.15 0.15 0 20p 20p 30p 100p)
Vckn cm ckd_n pulse(-0.15 0.15 0 20p 20p 30p 100p)
Rck1 ckd_p clk_p 50
Rck2 ckd_n clk_n 50

* main cursor 125 mV and post cursor 50 mV, differential
Vdp dd_p cm pwl(
+ 0 0 300p 0.0000 320p 0.0625 400p 0.0625 420p -0.0375 500p -0.0375
+ 520p -0.0875 600p -0.0875 620p -0.0875 700p -0.0875 720p -0.0875 800p -0.0875
+ 820p -0.0875 900p -0.0875 920p -0.0875 1000p -0.0875 1020p 0.0375 1100p 0.0375
+ 1120p -0.0375 1200p -0.0375 1220p -0.0875 1300p -0.0875 1320p -0.0875 1400p -0.0875
+ 1420p -0.0875 1500p -0.0875 1520p -0.0875 1600p -0.0875 1620p 0.0375 1700p 0.0375
+ 1720p 0.0875 1800p 0.0875 1820p -0.0375 1900p -0.0375 1920p -0.0875 2000p -0.0875
+ 2020p -0.0875 2100p -0.0875 2120p -0.0875 2200p -0.0875 2220p 0.0375 2300p 0.0375
+ 2320p -0.0375 2400p -0.0375 2420p 0.0375 2500p 0.0375 2520p -0.0375 2600p -0.0375
+ 2620p -0.0875 2700p -0.0875 2720p -0.0875 2800p -0.0875 2820p 0.0375 2900p 0.0375
+ 2920p 0.0875 3000p 0.0875 3020p 0.0875 3100p 0.0875 3120p 0.0875 3200p 0.0875
+ 3220p -0.0375 3300p -0.0375 3320p -0.0875 3400p -0.0875 3420p 0.0375 3500p 0.0375
+ 3520p -0.0375 3600p -0.0375 3620p -0.0875 3700p -0.0875 3720p -0.0875 3800p -0.0875
+ 3820p 0.0375 3900p 0.0375 3920p -0.0375 4000p -0.0375 4020p 0.0375 4100p 0.0375
+ 4120p 0.0875 4200p 0.0875 4220p -0.0375 4300p -0.0375 4320p -0.0875 4400p -0.0875
+ 4420p 0.0375 4500p 0.0375 4520p 0.0875 4600p 0.0875 4620p 0.0875 4700p 0.0875
+ 4720p -0.0375 4800p -0.0375 4820p 0.0375 4900p 0.0375 4920p -0.0375 5000p -0.0375
+ 5020p 0.0375) td={tdat}
Vdn cm dd_n pwl(
+ 0 0 300p 0.0000 320p 0.0625 400p 0.0625 420p -0.0375 500p -0.0375
+ 520p -0.0875 600p -0.0875 620p -0.0875 700p -0.0875 720p -0.0875 800p -0.0875
+ 820p -0.0875 900p -0.0875 920p -0.0875 1000p -0.0875 1020p 0.0375 1100p 0.0375
+ 1120p -0.0375 1200p -0.0375 1220p -0.0875 1300p -0.0875 1320p -0.0875 1400p -0.0875
+ 1420p -0.0875 1500p -0.0875 1520p -0.0875 1600p -0.0875 1620p 0.0375 1700p 0.0375
+ 1720p 0.0875 1800p 0.0875 1820p -0.0375 1900p -0.0375 1920p -0.0875 2000p -0.0875
+ 2020p -0.0875 2100p -0.0875 2120p -0.0875 2200p -0.0875 2220p 0.0375 2300p 0.0375
+ 2320p -0.0375 2400p -0.0375 2420p 0.0375 2500p 0.0375 2520p -0.0375 2600p -0.0375
+ 2620p -0.0875 2700p -0.0875 2720p -0.0875 2800p -0.0875 2820p 0.0375 2900p 0.0375
+ 2920p 0.0875 3000p 0.0875 3020p 0.0875 3100p 0.0875 3120p 0.0875 3200p 0.0875
+ 3220p -0.0375 3300p -0.0375 3320p -0.0875 3400p -0.0875 3420p 0.0375 3500p 0.0375
+ 3520p -0.0375 3600p -0.0375 3620p -0.0875 3700p -0.0875 3720p -0.0875 3800p -0.0875
+ 3820p 0.0375 3900p 0.0375 3920p -0.0375 4000p -0.0375 4020p 0.0375 4100p 0.0375
+ 4120p 0.0875 4200p 0.0875 4220p -0.0375 4300p -0.0375 4320p -0.0875 4400p -0.0875
+ 4420p 0.0375 4500p 0.0375 4520p 0.0875 4600p 0.0875 4620p 0.0875 4700p 0.0875
+ 4720p -0.0375 4800p -0.0375 4820p 0.0375 4900p 0.0375 4920p -0.0375 5000p -0.0375
+ 5020p 0.0375) td={tdat}
Rd1 dd_p d_p 150
Rd2 dd_n d_n 150

Vta0 ta0 0 {vdd*(floor(trima/1)-2*floor(trima/2))}
Vta1 ta1 0 {vdd*(floor(trima/2)-2*floor(trima/4))}
Vta2 ta2 0 {vdd*(floor(trima/4)-2*floor(trima/8))}
Vta3 ta3 0 {vdd*(floor(trima/8)-2*floor(trima/16))}
Vta4 ta4 0 {vdd*(floor(trima/16)-2*floor(trima/32))}
Vta5 ta5 0 {vdd*(floor(trima/32)-2*floor(trima/64))}
Vtb0 tb0 0 {vdd*(floor(trimb/1)-2*floor(trimb/2))}
Vtb1 tb1 0 {vdd*(floor(trimb/2)-2*floor(trimb/4))}
Vtb2 tb2 0 {vdd*(floor(trimb/4)-2*floor(trimb/8))}
Vtb3 tb3 0 {vdd*(floor(trimb/8)-2*floor(trimb/16))}
Vtb4 tb4 0 {vdd*(floor(trimb/16)-2*floor(trimb/32))}
Vtb5 tb5 0 {vdd*(floor(trimb/32)-2*floor(trimb/64))}
Vh0 h0 0 {vdd*(floor(h1code/1)-2*floor(h1code/2))}
Vh1 h1 0 {vdd*(floor(h1code/2)-2*floor(h1code/4))}
Vh2 h2 0 {vdd*(floor(h1code/4)-2*floor(h1code/8))}
Vh3 h3 0 {vdd*(floor(h1code/8)-2*floor(h1code/16))}
Vh4 h4 0 {vdd*(floor(h1code/16)-2*floor(h1code/32))}
Vh5 h5 0 {vdd*(floor(h1code/32)-2*floor(h1code/64))}
Vhs hs 0 0
Vcala cal_a 0 0
Vcalb cal_b 0 0

Xdfe d_p d_n clk_p clk_n ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 h0 h1 h2 h3 h4 h5 hs
+ cal_a cal_b q_p q_n vbn vcc vdd 0 dfe

* next stage on the decision
Xload q_p q_n clk_p clk_n l_p l_n vbn vcc 0 decision_ff

.control
tran 0.5p 5.3n
let vq = v(q_p) - v(q_n)
let vla = v(xdfe.la_p) - v(xdfe.la_n)
let vm = v(xdfe.m_p) - v(xdfe.m_n)
let vcka = v(xdfe.cka_p) - v(xdfe.cka_n)
let vckf = v(xdfe.ckf_p) - v(xdfe.ckf_n)
let icc = -i(vcc)
let idd = -i(vdd)
meas tran icc_ma avg icc from=1n to=5n
meas tran idd_ma avg idd from=1n to=5n
let icc_ma = 1000*icc_ma
let idd_ma = 1000*idd_ma

* decisions against the sent bits, bit k read 200 ps after the centre of its data
compose sent values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1
let errors = 0
let compared = 0
let worst_level = 1
let k = 4
while k < 48
  let tread = 330p + tdat_value + k*100p + 200p
  meas tran level find vq at=$&tread
  let expected = 2*sent[k] - 1
  if expected*level < 0
    let errors = errors + 1
  end
  if abs(level) < worst_level
    let worst_level = abs(level)
  end
  let compared = compared + 1
  let k = k + 1
end

* clock to q, select to output and the slack left to the flip-flop
let cq_ff = 0
let cq_latch = 0
let sel_to_out = 0
let slack = 1
let events = 0
let n = 4
while n < 20
  meas tran tq when vq=0 cross=$&n
  let tback = tq - 90p
  meas tran tck when vckf=0 rise=1 from=$&tback
  meas tran tm when vm=0 cross=1 from=$&tq
  let tnext = tq + 20p
  meas tran tnext when vckf=0 rise=1 from=$&tnext
  let cq_ff = cq_ff + tq - tck
  if tm - tq < 40p
    let sel_to_out = max(sel_to_out, tm - tq)
    let slack = min(slack, tnext - tm)
  end
  let events = events + 1
  let n = n + 1
end
let n = 6
let count = 0
while n < 16
  meas tran ta when vla=0 cross=$&n
  let tback = ta - 90p
  meas tran tcka when vcka=0 rise=1 from=$&tback
  let cq_latch = cq_latch + ta - tcka
  let count = count + 1
  let n = n + 1
end
let clock_to_q_ff_ps = 1e12*cq_ff/events
let clock_to_q_latch_ps = 1e12*cq_latch/count
let select_to_output_ps = 1e12*sel_to_out
let ff_slack_ps = 1e12*slack
let smallest_decision_mv = 1000*worst_level
let bit_errors = errors
let bits_compared = compared
print bit_errors bits_compared smallest_decision_mv clock_to_q_latch_ps clock_to_q_ff_ps select_to_output_ps ff_slack_ps icc_ma idd_ma
.endc
.end
