detector headroom at the four supply crossings
.options klu
.param vcc_run=2.5 vdd_run=1.2

Vcc vcc 0 {vcc_run}
Vdd vdd 0 {vdd_run}
Iref vdd iref 50u
Vpd power_down 0 0
xbias iref power_down vbn vcc vdd 0 bias

* static data one, clock at its zero crossing
Vdp data_p 0 {vcc_run-0.15+0.15}
Vdn data_n 0 {vcc_run-0.15-0.15}
Vcp clk_p 0 {vcc_run-0.15}
Vcn clk_n 0 {vcc_run-0.15}

xconv data_p data_n conv_p conv_n vbn vcc vdd 0 pd_converter
xshift clk_p clk_n lo_p lo_n vbn vcc vdd 0 vco_level_shift
xpd conv_p conv_n lo_p lo_n pd_p pd_n vbn vdd 0 phase_detector
Venable enable 0 {vdd_run}
Vgain0 gain0 0 0
Vgain1 gain1 0 0
xvi pd_p pd_n enable gain0 gain1 0 0 ctl_p ctl_n vbn vdd 0 vi_stage
Vpreset preset 0 0
xfilter ctl_p ctl_n preset vdd 0 loop_filter

.control
compose vcc_list values 2.375 2.375 2.625 2.625
compose vdd_list values 1.14 1.26 1.14 1.26
let k = 0
while k < 4
  let vcc_value = vcc_list[k]
  let vdd_value = vdd_list[k]
  alterparam vcc_run = $&vcc_value
  alterparam vdd_run = $&vdd_value
  reset
  op
  let supply_vcc = vcc_value
  let supply_vdd = vdd_value
  let pair_bias = v(lo_p)
  let converter_tail = v(xconv.emitter)
  let converter_swing = v(xconv.swing_p)
  let driver_trip = v(xconv.trip)
  let detector_tail = v(xpd.tail)
  let detector_output = v(pd_p)
  let vi_source = v(xvi.s_p)
  let vi_mirror = v(xvi.mirror_p)
  let filter_common = (v(ctl_p)+v(ctl_n))/2
  echo supply_vcc = $&supply_vcc
  echo supply_vdd = $&supply_vdd
  echo pair_bias = $&pair_bias
  echo converter_tail = $&converter_tail
  echo converter_swing = $&converter_swing
  echo driver_trip = $&driver_trip
  echo detector_tail = $&detector_tail
  echo detector_output = $&detector_output
  echo vi_source = $&vi_source
  echo vi_mirror = $&vi_mirror
  echo filter_common = $&filter_common
  let k = k + 1
end
quit 0
.endc
.end
