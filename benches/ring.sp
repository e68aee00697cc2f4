ring_vco band table, gain and band search

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* loop filter stand-in
vctlp ctlp_src 0 0.6
vctln ctln_src 0 0.6
rctlp ctlp_src ctl_p 10k
rctln ctln_src ctl_n 10k
cctlp ctl_p 0 2p
cctln ctl_n 0 2p

* band code
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 0
vb5 band5 0 0
vb6 band6 0 0

xvco ctl_p ctl_n band0 band1 band2 band3 band4 band5 band6 i_p i_n q_p q_n vbn vcc vdd 0 ring_vco

* loads: quadrant select on both phases, level shifter and divider inputs
xquad i_p i_n q_p q_n 0 0 sel_p sel_n vbn vcc vdd 0 quadrant_select
rsel_p vcc sel_p 200
rsel_n vcc sel_n 200
xlsp vcc i_p lsp 0 npn13G2 Nx=2
xlsn vcc i_n lsn 0 npn13G2 Nx=2
rlsp lsp 0 3.5k
rlsn lsn 0 3.5k
cls_p i_p 0 10f
cls_n i_n 0 10f
xdvp vcc i_p dvp 0 npn13G2 Nx=2
xdvn vcc i_n dvn 0 npn13G2 Nx=2
rdvp dvp 0 3.5k
rdvn dvn 0 3.5k
cdv_p i_p 0 10f
cdv_n i_n 0 10f
xqlp vcc q_p qlp 0 npn13G2 Nx=2
xqln vcc q_n qln 0 npn13G2 Nx=2
rqlp qlp 0 3.5k
rqln qln 0 3.5k
cql_p q_p 0 10f
cql_n q_n 0 10f

.control
set codes = 128
set tstop = 4n
setplot const
let freq = vector(128)*0
let code = 0
let vddlevel = @vdd[dc]

* every code at mid-scale control
while code < $codes
  let k = 0
  while k < 7
    let bit = floor(const.code/2^const.k) - 2*floor(const.code/2^(const.k+1))
    let level = bit*vddlevel
    alter vb$&k dc = $&level
    let const.k = const.k + 1
  end
  tran 1p $tstop 0 1p
  meas tran t1 when v(i_p)=v(i_n) rise=1 td=2.2n
  meas tran t2 when v(i_p)=v(i_n) rise=9 td=2.2n
  let const.freq[const.code] = 8/(t2 - t1)
  let const.code = const.code + 1
  destroy all
end
setplot const
print freq

let steps = freq[1,127]/freq[0,126] - 1
let band_span = freq[127]/freq[0]
let band_step_max_pct = 100*vecmax(abs(steps))
let band_step_min_pct = 100*vecmin(steps)
let f_min_ghz = freq[0]/1e9
let f_max_ghz = freq[127]/1e9
print band_span band_step_max_pct band_step_min_pct f_min_ghz f_max_ghz
.endc
.end
