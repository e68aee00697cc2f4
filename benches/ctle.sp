ctle gain, peaking, bias and linearity
.options klu

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccctle vccctle 0 {vcc}
vddctle vddctle 0 {vdd}
iref 0 iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* transmitter, 50 ohm a side, common mode at vcm
vdiff txd 0 dc 0 ac 1
ecm txcm 0 vcm 0 1
etxp txp txcm txd 0 0.5
etxn txn txcm txd 0 -0.5
rtxp txp pad_p 50
rtxn txn pad_n 50

* front end
xpadp pad_p vcc 0 rx_pad
xpadn pad_n vcc 0 rx_pad
cwinp pad_p 0 10f
cwinn pad_n 0 10f
xterm pad_p pad_n vcm vcc 0 rx_termination
* cal_zero follows vdd once the control block sets this gain to 1
ecal cal_zero 0 vdd 0 0
xctle pad_p pad_n vcm cal_zero out_p out_n vbn vccctle vddctle 0 ctle

* next stage, two latch inputs and the detector converter a side
cwoutp out_p 0 15f
cwoutn out_n 0 15f
xl1p vcc out_p l1 0 npn13G2 Nx=2
xl1n vcc out_n l1 0 npn13G2 Nx=2
il1 l1 0 2m
xl2p vcc out_p l2 0 npn13G2 Nx=2
xl2n vcc out_n l2 0 npn13G2 Nx=2
il2 l2 0 2m
xl3p vcc out_p l3 0 npn13G2 Nx=2
xl3n vcc out_n l3 0 npn13G2 Nx=2
il3 l3 0 2m

.control
op
let ctle_vcc_ma = -i(vccctle)*1e3
let ctle_vdd_ua = -i(vddctle)*1e6
let ctle_out_cm_v = (v(out_p)+v(out_n))/2
let ctle_out_cm_drop_mv = (v(vcc)-ctle_out_cm_v)*1e3
let ctle_in_cm_v = (v(pad_p)+v(pad_n))/2
let ctle_tail_drain_v = v(xctle.tail_p)
let ctle_cascode_base_v = v(xctle.vcas_main)
let ctle_zero_base_v = v(xctle.vcas_zero)
let ctle_switch_drain_v = v(xctle.step_main)
let ctle_out_offset_mv = (v(out_p)-v(out_n))*1e3
print ctle_vcc_ma ctle_vdd_ua ctle_out_cm_v ctle_out_cm_drop_mv ctle_in_cm_v ctle_tail_drain_v ctle_cascode_base_v ctle_zero_base_v ctle_switch_drain_v ctle_out_offset_mv
set main_offset = $&ctle_out_offset_mv

ac dec 40 1e6 40e9
let gain = (v(out_p)-v(out_n))/(v(pad_p)-v(pad_n))
let gain_db = db(gain)
meas ac ctle_dc_gain_db find gain_db at=10e6
meas ac ctle_gain_5ghz_db find gain_db at=5e9
meas ac ctle_peak_gain_db max gain_db from=10e6 to=40e9
let ctle_peaking_db = ctle_gain_5ghz_db - ctle_dc_gain_db
let top = 0
let point = 0
while point < length(gain_db)
  if gain_db[point] > gain_db[top]
    let top = point
  end
  let point = point + 1
end
let ctle_peak_freq_ghz = real(frequency[top])/1e9
print ctle_peaking_db ctle_peak_freq_ghz

* 800 mVppd at the ctle input, half of the open transmitter voltage
dc vdiff -0.8 0.8 0.02
let vin = v(pad_p)-v(pad_n)
let vout = v(out_p)-v(out_n)
let vcas_p = v(xctle.emit_p)-v(xctle.tail_p)
let vcas_n = v(xctle.emit_n)-v(xctle.tail_n)
meas dc vin_max find vin at=0.8
meas dc vout_max find vout at=0.8
meas dc vout_up find vout at=0.04
meas dc vout_down find vout at=-0.04
meas dc vin_up find vin at=0.04
meas dc vin_down find vin at=-0.04
meas dc ctle_cascode_vce_min_v min vcas_p
meas dc tail_low min v(xctle.tail_p)
meas dc tail_high max v(xctle.tail_p)
let ctle_small_gain = (vout_up-vout_down)/(vin_up-vin_down)
let ctle_compression_db = db(vout_max/(ctle_small_gain*vin_max))
let ctle_vin_max_mvppd = 2e3*vin_max
let ctle_vout_max_mvppd = 2e3*vout_max
let ctle_tail_drain_min_v = tail_low
let ctle_tail_drain_max_v = tail_high
print ctle_vin_max_mvppd ctle_vout_max_mvppd ctle_compression_db ctle_tail_drain_min_v ctle_tail_drain_max_v

* calibration, tail steered into the zero-input pair
alter ecal gain=1
op
let ctle_cal_out_cm_v = (v(out_p)+v(out_n))/2
let ctle_cal_out_offset_mv = (v(out_p)-v(out_n))*1e3
let ctle_cal_main_base_v = v(xctle.vcas_main)
let ctle_cal_tail_drain_v = v(xctle.tail_p)
let ctle_cal_residual_mv = $main_offset - ctle_cal_out_offset_mv
print ctle_cal_out_cm_v ctle_cal_out_offset_mv ctle_cal_main_base_v ctle_cal_tail_drain_v ctle_cal_residual_mv
ac dec 10 1e6 10e9
let cal_gain_db = db((v(out_p)-v(out_n))/(v(pad_p)-v(pad_n)))
meas ac ctle_cal_gain_max_db max cal_gain_db from=1e6 to=10e9
.endc
.end
