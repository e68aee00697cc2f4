input return loss at the pads
* sparse, not klu: the operating point at slow_fast_passives fails every method under klu

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vccterm vccterm 0 {vcc}
iref 0 iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* unit differential current into the pads, so v(pad_p)-v(pad_n) is the input impedance
iinp 0 pad_p dc 0 ac 1
iinn pad_n 0 dc 0 ac 1

xpadp pad_p vcc 0 rx_pad
xpadn pad_n vcc 0 rx_pad
cwinp pad_p 0 10f
cwinn pad_n 0 10f
xterm pad_p pad_n vcm vccterm 0 rx_termination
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

* one pad alone at the input common mode
echeck check 0 vcm 0 1
vcheck check padcheck dc 0 ac 1
xpadcheck padcheck vcc 0 rx_pad

.control
op
let term_ma = -i(vccterm)*1e3
let term_vcm_below_vcc_v = v(vccterm)-v(vcm)
print term_ma term_vcm_below_vcc_v

ac lin 500 10e6 5e9
let zdiff = v(pad_p)-v(pad_n)
let s11 = (zdiff-100)/(zdiff+100)
let loss_db = -db(s11)
meas ac return_loss_db min loss_db from=10e6 to=5e9
meas ac return_loss_at_5ghz_db find loss_db at=5e9
let zmag = mag(zdiff)
meas ac zdiff_low find zmag at=10e6
let yside = 2/zdiff
let cside = imag(yside)/(2*pi*frequency)
let pcap = imag(i(vcheck))/(2*pi*frequency)
meas ac cside_5ghz find cside at=5e9
meas ac pcap_1ghz find pcap at=1e9
let input_diff_ohm = zdiff_low
let input_cap_per_side_ff = cside_5ghz*1e15
let pad_cap_ff = abs(pcap_1ghz)*1e15
print input_diff_ohm input_cap_per_side_ff pad_cap_ff
.endc
.end
