ring_vco band table, gain, band search and quadrant phases
.options klu

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* loop filter stand-in, 10k and 2p like the filter's output
vctlp ctlp_src 0 0.6
vctln ctln_src 0 0.6
rctlp ctlp_src ctl_p 10k
rctln ctln_src ctl_n 10k
cctlp ctl_p 0 2p
cctln ctl_n 0 2p

* codes
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
vb4 band4 0 0
vb5 band5 0 0
vb6 band6 0 0
vq0 quad0 0 0
vq1 quad1 0 0

xvco ctl_p ctl_n band0 band1 band2 band3 band4 band5 band6 i_p i_n q_p q_n vbn vcc vdd 0 ring_vco

* loads: quadrant select into the delay line's input pair, level shifter and divider inputs
xquad i_p i_n q_p q_n quad0 quad1 sel_p sel_n vbn vcc vdd 0 quadrant_select
cw_sel_p sel_p 0 5f
cw_sel_n sel_n 0 5f
xdlp dl_c sel_p dl_e 0 npn13G2 Nx=1
xdln dl_c sel_n dl_e 0 npn13G2 Nx=1
rdlc vcc dl_c 125
itail_dl dl_e 0 1.2m
cdl_p sel_p 0 4f
cdl_n sel_n 0 4f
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
cw_i_p i_p 0 10f
cw_i_n i_n 0 10f
cw_q_p q_p 0 5f
cw_q_n q_n 0 5f

.control
set tstop = 6n
let vddlevel = @vdd[dc]
setplot const
let freq = vector(128)*0
let code = 0

* every band code at mid-scale control
while code < 128
  let k = 0
  while k < 7
    let level = vddlevel*(floor(const.code/2^const.k) - 2*floor(const.code/2^(const.k+1)))
    alter vb$&k dc = $&level
    let const.k = const.k + 1
  end
  tran 1p $tstop 0 1p
  meas tran ta when v(i_p)=v(i_n) rise=1 td=4n
  meas tran tb when v(i_p)=v(i_n) rise=9 td=4n
  let const.freq[const.code] = 8/(tb - ta)
  let const.code = const.code + 1
  destroy all
end
setplot const
print freq

let steps = freq[1,127]/freq[0,126] - 1
let band_span = freq[127]/freq[0]
let band_step_max_pct = 100*vecmax(steps)
let band_step_min_pct = 100*vecmin(steps)
let f_low_ghz = freq[0]/1e9
let f_high_ghz = freq[127]/1e9
echo "band_span = $&band_span"
echo "band_step_max_pct = $&band_step_max_pct"
echo "band_step_min_pct = $&band_step_min_pct"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"

* band search for 10 GHz on the table, binary then the nearer neighbour
let target = 10e9
let code = 0
let k = 6
while k >= 0
  let trial = code + 2^k
  if freq[trial] <= target
    let code = trial
  end
  let k = k - 1
end
if code < 127
  if abs(freq[code + 1] - target) < abs(freq[code] - target)
    let code = code + 1
  end
end
let band_chosen = code
let band_residual_pct = 100*(freq[code]/target - 1)
echo "band_chosen = $&band_chosen"
echo "band_residual_pct = $&band_residual_pct"

* gain at the chosen band, then the four quadrants at mid-scale
let k = 0
while k < 7
  let level = vddlevel*(floor(const.band_chosen/2^const.k) - 2*floor(const.band_chosen/2^(const.k+1)))
  alter vb$&k dc = $&level
  let const.k = const.k + 1
end
let fctl = vector(2)*0
let dv = 0.15
let n = 0
while n < 2
  let up = 0.6 + const.dv
  let down = 0.6 - const.dv
  alter vctlp dc = $&up
  alter vctln dc = $&down
  tran 1p $tstop 0 1p
  meas tran ta when v(i_p)=v(i_n) rise=1 td=4n
  meas tran tb when v(i_p)=v(i_n) rise=9 td=4n
  let const.fctl[const.n] = 8/(tb - ta)
  let const.dv = -const.dv
  let const.n = const.n + 1
  destroy all
end
setplot const
let kvco_ghz_per_v = (fctl[0] - fctl[1])/0.6/1e9
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
alter vctlp dc = 0.6
alter vctln dc = 0.6

let quad_ps = vector(4)*0
let iq_lag_ps = 0
let period_ps = 0
let first_edge_ps = 0
let tenth_edge_ps = 0
let n = 0
while n < 4
  let level = vddlevel*(const.n - 2*floor(const.n/2))
  alter vq0 dc = $&level
  let level = vddlevel*floor(const.n/2)
  alter vq1 dc = $&level
  tran 1p $tstop 0 1p
  meas tran ta when v(i_p)=v(i_n) rise=2 td=4n
  meas tran tb when v(i_p)=v(i_n) rise=3 td=4n
  meas tran ts when v(sel_p)=v(sel_n) rise=1 from=ta
  meas tran tq when v(q_p)=v(q_n) rise=1 from=ta
  meas tran tup when v(i_p)=v(i_n) rise=1
  meas tran tamp when v(i_p)=v(i_n) rise=10
  let const.quad_ps[const.n] = (ts - ta)*1e12
  let const.iq_lag_ps = (tq - ta)*1e12
  let const.period_ps = (tb - ta)*1e12
  let const.first_edge_ps = tup*1e12
  let const.tenth_edge_ps = tamp*1e12
  let const.n = const.n + 1
  destroy all
end
setplot const
let n = 1
while n < 4
  if quad_ps[n] < quad_ps[n - 1]
    let quad_ps[n] = quad_ps[n] + period_ps
  end
  let n = n + 1
end
print quad_ps
let quad_delay_ps = quad_ps[0]
let quad_step_min_ps = vecmin(quad_ps[1,3] - quad_ps[0,2])
let quad_step_max_ps = vecmax(quad_ps[1,3] - quad_ps[0,2])
echo "period_ps = $&period_ps"
echo "iq_lag_ps = $&iq_lag_ps"
echo "quad_delay_ps = $&quad_delay_ps"
echo "quad_step_min_ps = $&quad_step_min_ps"
echo "quad_step_max_ps = $&quad_step_max_ps"
echo "first_edge_ps = $&first_edge_ps"
echo "tenth_edge_ps = $&tenth_edge_ps"
.endc
.end
