ctle single-bit response through the bench channel
.options klu
.include spice/channel.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref 0 iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* 800 mVppd launch into 100 ohm, so 1.6 Vppd open; one bit high after a low run
vbit txd 0 pwl(0 -0.8 1n -0.8 1.025n 0.8 1.1n 0.8 1.125n -0.8)
ecm txcm 0 vcm 0 1
etxp txp txcm txd 0 0.5
etxn txn txcm txd 0 -0.5
rtxp txp line_p 50
rtxn txn line_n 50
ctxp line_p 0 200f
ctxn line_n 0 200f
xchannel line_p line_n pad_p pad_n 0 channel

xpadp pad_p vcc 0 rx_pad
xpadn pad_n vcc 0 rx_pad
cwinp pad_p 0 10f
cwinn pad_n 0 10f
xterm pad_p pad_n vcm vcc 0 rx_termination
vcal cal_zero 0 0
xctle pad_p pad_n vcm cal_zero out_p out_n vbn vcc vdd 0 ctle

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
tran 1p 5n
linearize v(pad_p) v(pad_n) v(out_p) v(out_n)
let vin = v(pad_p)-v(pad_n)
let vout = v(out_p)-v(out_n)

* cursors on the scale of the 0.8 V differential step, sampled at the pulse peak
let base_in = vin[900]
let base_out = vout[900]
let pin = vin-base_in
let pout = vout-base_out
let top_in = 1000
let top_out = 1000
let point = 1000
while point < length(pout)
  if pin[point] > pin[top_in]
    let top_in = point
  end
  if pout[point] > pout[top_out]
    let top_out = point
  end
  let point = point + 1
end
let ctle_pulse_in_mv = pin[top_in]*1e3
let ctle_pulse_out_mv = pout[top_out]*1e3
let ctle_h1_mv = pout[top_out+100]*1e3
let ctle_h1_ratio = ctle_h1_mv/ctle_pulse_out_mv
let residual = abs(pout[top_out-100])+abs(pout[top_out-200])
let cursor = 2
while cursor <= 20
  let residual = residual+abs(pout[top_out+100*cursor])
  let cursor = cursor + 1
end
let ctle_residual_isi_mv = residual*1e3
let ctle_eye_estimate_mvppd = ctle_pulse_out_mv-ctle_residual_isi_mv
print ctle_pulse_in_mv ctle_pulse_out_mv ctle_h1_mv ctle_h1_ratio ctle_residual_isi_mv ctle_eye_estimate_mvppd
.endc
.end
