delay_line delay against code at 10 GHz
.options klu

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vdd iref 50u
vpd pd 0 0
xbias iref pd vbn vcc vdd 0 bias

* 10 GHz cml driver with 22 ps edges
vclk_p ck_p 0 pulse({vcc-1.1} {vcc-0.7} 0 22p 22p 28p 100p)
vclk_n ck_n 0 pulse({vcc-0.7} {vcc-1.1} 0 22p 22p 28p 100p)
rsrc_p ck_p bd_p 50
rsrc_n ck_n bd_n 50
xdrv_p in_n bd_p drv_e 0 npn13G2 Nx=2
xdrv_n in_p bd_n drv_e 0 npn13G2 Nx=2
idrv drv_e 0 1.5m
xrd_p vcc in_p 0 rppd w=2u l=1.28u b=0
xrd_n vcc in_n 0 rppd w=2u l=1.28u b=0
cw_in_p in_p 0 5f
cw_in_n in_n 0 5f

* code
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0

xline in_p in_n code0 code1 code2 code3 code4 out_p out_n vbn vcc vdd 0 delay_line

* clock_buffer input: follower base and 10 fF a side
xcbp vcc out_p cbp 0 npn13G2 Nx=2
xcbn vcc out_n cbn 0 npn13G2 Nx=2
rcbp cbp 0 3.5k
rcbn cbn 0 3.5k
ccb_p out_p 0 10f
ccb_n out_n 0 10f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f

.control
let vddlevel = @vdd[dc]
setplot const
let delay = vector(32)*0
let swing = vector(32)*0
let code = 0
while code < 32
  let k = 0
  while k < 5
    let level = vddlevel*(floor(const.code/2^const.k) - 2*floor(const.code/2^(const.k+1)))
    alter vc$&k dc = $&level
    let const.k = const.k + 1
  end
  tran 0.5p 2n 0 0.5p
  meas tran ti1 when v(in_p)=v(in_n) rise=1 td=1.2n
  meas tran ti5 when v(in_p)=v(in_n) rise=5 td=1.2n
  meas tran to1 when v(out_p)=v(out_n) rise=1 from=ti1
  meas tran to5 when v(out_p)=v(out_n) rise=1 from=ti5
  meas tran opp pp v(out_p) from=1.2n to=2n
  let first = to1 - ti1
  let fifth = to5 - ti5
  * a delay near one period can land on either side of the wrap in the two readings
  if fifth < first - 50p
    let fifth = fifth + 100p
  end
  if first < fifth - 50p
    let first = first + 100p
  end
  let const.delay[const.code] = 1e12*(first + fifth)/2
  let const.swing[const.code] = opp*1e3
  let const.code = const.code + 1
  destroy all
end
setplot const

* a delay past one period lands a whole period early
let code = 1
while code < 32
  if delay[code] < delay[code - 1] - 50
    let delay[code] = delay[code] + 100
  end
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
