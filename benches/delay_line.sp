delay_line bench: delay against code as placed, fed by the quadrant select on the running ring
.param band=70

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* ring at the band for 10 GHz, both control inputs at the preset's common mode; the band is
* set in the control block
vctl_p ctl_p 0 0.59
vctl_n ctl_n 0 0.59
vband0 band0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband5 band5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
vband6 band6 0 {vdd*(floor(band/64) - 2*floor(band/128))}
* a kick at 10 ps starts the ring
ikick i_n i_p pulse(0 300u 10p 5p 5p 30p 1)
xring ctl_p ctl_n band0 band1 band2 band3 band4 band5 band6 i_p i_n q_p q_n vbn vcc vdd 0 ring_vco
cw_i_p i_p 0 20f
cw_i_n i_n 0 20f
cw_q_p q_p 0 15f
cw_q_n q_n 0 15f

* level shifter with the detector behind it, its data held
xshift i_p i_n lo_p lo_n vbn vcc vdd 0 vco_level_shift
xpd pdd_p pdd_n lo_p lo_n pdo_p pdo_n vbn vdd 0 phase_detector
vdata_p pdd_p 0 {vdd}
vdata_n pdd_n 0 0
cw_lo_p lo_p 0 10f
cw_lo_n lo_n 0 10f
cw_pdd_p pdd_p 0 5f
cw_pdd_n pdd_n 0 5f

* quadrant select on Q
vquad0 quad0 0 {vdd}
vquad1 quad1 0 0
xquad i_p i_n q_p q_n quad0 quad1 sel_p sel_n vbn vcc vdd 0 quadrant_select

* codes 0 to 31 stepped every slot after code 0 is held
.param hold=2n slot=0.7n
vcode0 code0 0 pulse(0 {vdd} {hold+slot} 20p 20p {slot-20p} {2*slot})
vcode1 code1 0 pulse(0 {vdd} {hold+2*slot} 20p 20p {2*slot-20p} {4*slot})
vcode2 code2 0 pulse(0 {vdd} {hold+4*slot} 20p 20p {4*slot-20p} {8*slot})
vcode3 code3 0 pulse(0 {vdd} {hold+8*slot} 20p 20p {8*slot-20p} {16*slot})
vcode4 code4 0 pulse(0 {vdd} {hold+16*slot} 20p 20p {16*slot-20p} {32*slot})
xline sel_p sel_n code0 code1 code2 code3 code4 rt_p rt_n vbn vcc vdd 0 delay_line

* rt as in lane_core: the divider's clock buffer and the dfe's three, latches behind two
xbuf_div rt_p rt_n ckd_p ckd_n vbn vcc 0 clock_buffer
xbuf_a rt_p rt_n cka_p cka_n vbn vcc 0 clock_buffer
xbuf_b rt_p rt_n ckb_p ckb_n vbn vcc 0 clock_buffer
xbuf_f rt_p rt_n ckf_p ckf_n vbn vcc 0 clock_buffer
xlatch_a d_p d_n cka_p cka_n tha_p tha_n la_p la_n vbn vcc 0 dfe_latch
xlatch_b d_p d_n ckb_p ckb_n thb_p thb_n lb_p lb_n vbn vcc 0 dfe_latch
vd_p d_p 0 {vcc-0.15}
vd_n d_n 0 {vcc-0.15}
vtha_p tha_p 0 {vcc-0.15}
vtha_n tha_n 0 {vcc-0.15}
vthb_p thb_p 0 {vcc-0.15}
vthb_n thb_n 0 {vcc-0.15}
cw_rt_p rt_p 0 25f
cw_rt_n rt_n 0 25f
cw_ckd_p ckd_p 0 10f
cw_ckd_n ckd_n 0 10f
cw_cka_p cka_p 0 5f
cw_cka_n cka_n 0 5f
cw_ckb_p ckb_p 0 5f
cw_ckb_n ckb_n 0 5f
* the decision flip-flop's clock input, estimated; with the flip-flop and the divider in
* place the operating point failed at slow and fast
cw_ckf_p ckf_p 0 15f
cw_ckf_n ckf_n 0 15f
.options klu

.control
set num_threads=1
let ring_ui = 100e-12
* band table near geometric, 0.49 % a code, for the first correction
let code_step = 0.00485

* bookkeeping vectors live in the const plot, created before the first analysis
let code = 70
let previous = 70
let previous_period = 0
let periods = 6
let period = 0
let level = 0
let pass = 0
let bit = 0
let band_code = 0
let slot = 0
let window_from = 0
let window_to = 0
let n = 0
let crossing = 0
let period_ps = 0
let delay = vector(32)*0
let swing = vector(32)*0
let ring_period = vector(32)*0
let reading = vector(3)*0
* the code sources' hold and slot
let hold = 2e-9
let slot_length = 0.7e-9
let finish = hold + 32*slot_length

* band: a run at code 70, then corrections from the geometric table and after the second run
* along the line through the last two runs, until a correction is under one code; a code at
* which the ring stops is halved back towards the code before it
save v(i_p) v(i_n)
while pass < 6
  let bit = 0
  while bit < 7
    let level = @vdd[dc]*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vband$&bit = $&level
    let bit = bit + 1
  end
  * a 5 ps largest step stalled the fast ring at 105 C under KLU
  tran 1p 1.6n 0 1p
  let ring = v(i_p)-v(i_n)
  meas tran ring_swing pp ring from=1.0n to=1.6n > /dev/null
  if ring_swing < 0.1
    echo ring stopped at band code $&code
    if pass = 0
      quit 1
    end
    let code = floor((code + previous)/2 + 0.5)
    let periods = floor(0.85e-9/(period*exp((previous - code)*code_step)))
  else
    meas tran ring_first when ring=0 rise=1 td=0.6n > /dev/null
    meas tran ring_last when ring=0 rise=$&periods td=0.6n > /dev/null
    let period = (ring_last - ring_first)/(periods - 1)
    echo band run at code $&code: period $&period s
    let slope = code_step
    if pass > 0
      if code <> previous
        let slope = ln(previous_period/period)/(code - previous)
      end
    end
    if slope < 0.001
      let slope = code_step
    end
    let previous = code
    let previous_period = period
    let code = floor(code + ln(period/ring_ui)/slope + 0.5)
    if code > 127
      let code = 127
    end
    if code < 0
      let code = 0
    end
    if abs(code - previous) < 1
      let code = previous
      break
    end
    if pass = 5
      let code = previous
      break
    end
    let periods = floor(0.85e-9/(period*exp((previous - code)*code_step)))
  end
  let pass = pass + 1
end
let band_code = code
echo "band_code = $&band_code"

* every code in one run; each is read over the last 0.4 ns of its slot, three rising Q
* crossings and the rt crossing that follows each
save v(q_p) v(q_n) v(rt_p) v(rt_n)
tran 1p $&finish 0 1p
let clock = v(q_p)-v(q_n)
let latch_clock = v(rt_p)-v(rt_n)
let slot = 0
while slot < 32
  let window_to = hold + (slot + 1)*slot_length
  let window_from = window_to - 0.4e-9
  meas tran q_first when clock=0 rise=1 td=$&window_from > /dev/null
  meas tran q_last when clock=0 rise=3 td=$&window_from > /dev/null
  let const.ring_period[slot] = (q_last - q_first)/2
  let n = 0
  while n < 3
    let crossing = n + 1
    meas tran q_edge when clock=0 rise=$&crossing td=$&window_from > /dev/null
    meas tran rt_edge when latch_clock=0 rise=1 td=$&q_edge > /dev/null
    let const.reading[n] = rt_edge - q_edge
    let n = n + 1
  end
  * readings within a slot taken nearest the first, since a delay near a whole period can
  * land on either side of the wrap
  let n = 1
  while n < 3
    let const.reading[n] = reading[n] + ring_period[slot]*floor((reading[0] - reading[n])/ring_period[slot] + 0.5)
    let n = n + 1
  end
  let const.delay[slot] = 1e12*mean(reading)
  meas tran rt_high max v(rt_p) from=$&window_from to=$&window_to > /dev/null
  meas tran rt_low min v(rt_p) from=$&window_from to=$&window_to > /dev/null
  let const.swing[slot] = 1e3*(rt_high - rt_low)
  let slot = slot + 1
end
let period_ps = 1e12*mean(ring_period)
let ring_ghz = 1e3/period_ps
echo "ring_ghz = $&ring_ghz"

* delays modulo the ring's period in, each code taken nearest the one before
setplot const
let code = 1
while code < 32
  let delay[code] = delay[code] + period_ps*floor((delay[code - 1] - delay[code])/period_ps + 0.5)
  let code = code + 1
end
print delay swing
let steps = delay[1,31] - delay[0,30]
let range_ps = delay[31] - delay[0]
let step_ps = vecmax(steps)
let smallest_step_ps = vecmin(steps)
let delay_min_ps = delay[0]
let swing_min_mv = vecmin(swing)
echo "range_ps = $&range_ps"
echo "step_ps = $&step_ps"
echo "smallest_step_ps = $&smallest_step_ps"
echo "delay_min_ps = $&delay_min_ps"
echo "swing_min_mv = $&swing_min_mv"
.endc
.end
