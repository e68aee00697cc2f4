v/i stage and loop filter: transconductance, full scale, pumps, offset and hold
* sparse, not klu: under klu a gain-code sweep at slow and a pump state at fast found no
* operating point (gmin stepping, source stepping and the transient operating point failed)
.param cm_in=0.6 vin=0 vf_mv=0 code=0 en=1 up=0 down=0

Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Iref vdd iref 50u
Vpd power_down 0 0
xbias iref power_down vbn vcc vdd 0 bias

* detector outputs, 2.2 k like the detector's loads
Vin_p in_p_source 0 {cm_in+vin/2}
Vin_n in_n_source 0 {cm_in-vin/2}
Rin_p in_p_source in_p 2.2k
Rin_n in_n_source in_n 2.2k

* logic levels through the logic's output resistance
Vgain0 gain0_source 0 {(code-2*floor(code/2))*vdd}
Vgain1 gain1_source 0 {floor(code/2)*vdd}
Venable enable_source 0 {en*vdd}
Vup up_source 0 {up*vdd}
Vdown down_source 0 {down*vdd}
Rgain0 gain0_source gain0 1k
Rgain1 gain1_source gain1 1k
Renable enable_source enable 1k
Rup up_source pump_up 1k
Rdown down_source pump_down 1k
Vpreset_low preset_low 0 0

* active: the filter's differential voltage forced, its common mode left to the v/i
Vdd_vi vdd_vi 0 {vdd}
xvi in_p in_n enable gain0 gain1 pump_up pump_down lf_p lf_n vbn vdd_vi 0 vi_stage
xfilter lf_p lf_n preset_low vdd 0 loop_filter
Cw_lf_p lf_p 0 10f
Cw_lf_n lf_n 0 10f
Vf lf_p lf_n {vf_mv/1000}

* hold: enable and pumps low, each output held
* the filter is left out, because its C1 plates reach DC only through R and their
* solver error across R reads as nanoamperes
Vhold_enable hold_enable 0 0
xvi_hold in_p in_n hold_enable gain0 gain1 hold_enable hold_enable hold_p hold_n vbn vdd 0 vi_stage
Cw_hold_p hold_p 0 10f
Cw_hold_n hold_n 0 10f
Vhold_p hold_p 0 {vdd/2+vf_mv/2000}
Vhold_n hold_n 0 {vdd/2-vf_mv/2000}

* transient: preset, pump up from hold, enable, pumps with the v/i enabled, hold, pump down from hold
Vt_preset t_preset_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vt_enable t_enable_source 0 pwl(0 0 250n 0 250.1n {vdd} 600n {vdd} 600.1n 0)
Vt_up t_up_source 0 pwl(0 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 500n 0 500.1n {vdd} 520n {vdd} 520.1n 0)
Vt_down t_down_source 0 pwl(0 0 400n 0 400.1n {vdd} 420n {vdd} 420.1n 0 650n 0 650.1n {vdd} 670n {vdd} 670.1n 0)
Rt_preset t_preset_source t_preset 1k
Rt_enable t_enable_source t_enable 1k
Rt_up t_up_source t_up 1k
Rt_down t_down_source t_down 1k
Vt_in t_in 0 {cm_in}
xvi_step t_in t_in t_enable 0 0 t_up t_down t_p t_n vbn vdd 0 vi_stage
xfilter_step t_p t_n t_preset vdd 0 loop_filter
Cw_t_p t_p 0 10f
Cw_t_n t_n 0 10f

.control
* transconductance and current at +-300 mV of input at each gain code, filter at zero
foreach code 0 1 2 3
  alterparam code = $code
  alterparam vf_mv = 0
  alterparam vin = 0
  reset
  dc Vin_p 0.58 0.62 0.0005
  let current = i(vf)
  let gm = deriv(current)
  meas dc gm_at_zero find gm at=0.6
  let gm_us = gm_at_zero * 1e6
  echo gm_us = $&gm_us
  alterparam vin = 0.3
  reset
  op
  let positive_ua = i(vf) * 1e6
  echo current_300mv_ua = $&positive_ua
  alterparam vin = -0.3
  reset
  op
  let negative_ua = i(vf) * 1e6
  echo current_minus_300mv_ua = $&negative_ua
end

* offset across the filter's range at the lowest and highest gain code
alterparam vin = 0
foreach code 0 3
  alterparam code = $code
  foreach filter_mv -300 -200 -150 -100 0 100 150 200 300
    alterparam vf_mv = $filter_mv
    reset
    dc Vin_p 0.57 0.63 0.0002
    let current = i(vf)
    meas dc crossing find v(in_p_source) when current=0
    let offset_mv = (crossing - 0.6) * 1000
    echo offset_code{$code}_mv = $&offset_mv
    echo offset_filter_mv = $filter_mv
    op
    let common = (v(lf_p) + v(lf_n)) / 2
    echo filter_common_v = $&common
  end
end

* transconductance against the detector's common mode, code 0, filter at zero
alterparam code = 0
alterparam vf_mv = 0
foreach cm_value 0.5 0.6 0.7 0.8
  alterparam cm_in = $cm_value
  reset
  op
  let level = v(in_n_source)
  let sweep_low = level - 0.005
  let sweep_high = level + 0.005
  dc Vin_n $&sweep_low $&sweep_high 0.0005
  let current = i(vf)
  let gm = deriv(current)
  let gm_mid = gm[10] * (-1e6)
  echo input_cm_v = $cm_value
  echo gm_at_input_cm_us = $&gm_mid
end
alterparam cm_in = 0.6

* pumps with enable low, at the ends and middle of the filter's range
foreach filter_mv -300 0 300
  alterparam vf_mv = $filter_mv
  alterparam en = 0
  alterparam up = 1
  alterparam down = 0
  reset
  op
  let up_ua = i(vf) * 1e6
  echo pump_up_ua = $&up_ua
  alterparam up = 0
  alterparam down = 1
  reset
  op
  let down_ua = i(vf) * 1e6
  echo pump_down_ua = $&down_ua
  echo pump_filter_mv = $filter_mv
end
alterparam down = 0

* hold leakage into each output
foreach filter_mv -300 0 300
  alterparam vf_mv = $filter_mv
  reset
  op
  let hold_p_na = i(vhold_p) * 1e9
  let hold_n_na = i(vhold_n) * 1e9
  echo hold_filter_mv = $filter_mv
  echo hold_p_na = $&hold_p_na
  echo hold_n_na = $&hold_n_na
end
alterparam vf_mv = 0
alterparam en = 1

* supply current, enabled and in hold
reset
op
let supply_ua = -i(vdd_vi) * 1e6
echo supply_enabled_ua = $&supply_ua
alterparam en = 0
reset
op
let supply_ua = -i(vdd_vi) * 1e6
echo supply_hold_ua = $&supply_ua
alterparam en = 1
reset

* transient with the real filter: the C1 plates give the charge, p - zero_p the step across R
tran 0.1n 700n
let diff = v(t_p) - v(t_n)
let plates = v(xfilter_step.zero_p) - v(xfilter_step.zero_n)
let common = (v(t_p) + v(t_n)) / 2

* pump charges, each over 20 ns
meas tran plates_before_up_hold find plates at=145n
meas tran plates_after_up_hold find plates at=200n
meas tran plates_before_down_enabled find plates at=395n
meas tran plates_after_down_enabled find plates at=450n
meas tran plates_before_up_enabled find plates at=495n
meas tran plates_after_up_enabled find plates at=550n
meas tran plates_before_down_hold find plates at=645n
meas tran plates_after_down_hold find plates at=700n
let up_hold = (plates_after_up_hold - plates_before_up_hold) * 1000
let up_enabled = (plates_after_up_enabled - plates_before_up_enabled) * 1000
let down_hold = (plates_after_down_hold - plates_before_down_hold) * 1000
let down_enabled = (plates_after_down_enabled - plates_before_down_enabled) * 1000
let up_ratio = up_hold / up_enabled
let down_ratio = down_hold / down_enabled
echo pump_up_20ns_hold_mv = $&up_hold
echo pump_up_20ns_enabled_mv = $&up_enabled
echo pump_down_20ns_hold_mv = $&down_hold
echo pump_down_20ns_enabled_mv = $&down_enabled
echo pump_hold_over_enabled_up = $&up_ratio
echo pump_hold_over_enabled_down = $&down_ratio

* filter R and C1 from the enabled up pump
meas tran plates_up_start find plates at=508n
meas tran plates_up_end find plates at=518n
meas tran step_up find diff at=518n
let up_slope = (plates_up_end - plates_up_start) / 10e-3
let across_r = (step_up - plates_up_end) * 1000
echo pump_up_slope_mv_per_ns = $&up_slope
echo pump_step_across_r_mv = $&across_r

* common mode after enable rises from hold, against its mean 90 to 100 ns later
meas tran common_before_enable find common at=249n
meas tran common_settled avg common from=340n to=350n
let deviation = abs(common - common_settled)
let window = (time ge 250e-9) and (time le 350e-9)
let window_points = mean(window) * length(window)
if window_points < 100
  echo error: too few points after the enable step
  quit 1
end
let excursion = vecmax(deviation * window) * 1000
let outside = window and (deviation gt 5e-3)
let last_outside = vecmax(time * outside)
let within_5mv = (last_outside - 250e-9) * 1e9
if last_outside < 250e-9
  let within_5mv = 0
end
let shift = (common_settled - common_before_enable) * 1000
echo enable_common_excursion_mv = $&excursion
echo enable_common_within_5mv_ns = $&within_5mv
echo enable_common_shift_mv = $&shift
echo enable_common_settled_v = $&common_settled
meas tran diff_before_enable find diff at=249n
meas tran diff_after_enable find diff at=350n
let diff_step = (diff_after_enable - diff_before_enable) * 1000
let diff_dip = vecmax(abs(diff - diff_before_enable) * window) * 1000
echo enable_filter_v = $&diff_before_enable
echo enable_diff_dip_mv = $&diff_dip
echo enable_diff_step_mv = $&diff_step
quit 0
.endc
.end
