detector bench: lock point of the charge-sampling phase detector on the ring's I phase
.param lag=0 stretch=1 band=70

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd power_down 0 0
xbias iref power_down vbn vcc vdd 0 bias

* ring near 10 GHz at mid-scale control; the band is set in the control block
Vctl_p ring_ctl_p 0 0.6
Vctl_n ring_ctl_n 0 0.6
Vband0 band0 0 {vdd*(floor(band/1) - 2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
Vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
Vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
Vband5 band5 0 {vdd*(floor(band/32) - 2*floor(band/64))}
Vband6 band6 0 {vdd*(floor(band/64) - 2*floor(band/128))}
* a kick at 10 ps starts the ring, so its phase is set before any data edge kicks it
Ikick i_n i_p pulse(0 300u 10p 5p 5p 30p 1)
xvco ring_ctl_p ring_ctl_n band0 band1 band2 band3 band4 band5 band6 i_p i_n q_p q_n vbn vcc vdd 0 ring_vco
* quadrant select, divider and mixer inputs, estimated
Cload_i_p i_p 0 30f
Cload_i_n i_n 0 30f
Cload_q_p q_p 0 30f
Cload_q_n q_n 0 30f
xshift i_p i_n lo_p lo_n vbn vcc vdd 0 vco_level_shift
Cw_lo_p lo_p 0 5f
Cw_lo_n lo_n 0 5f

* data at the CTLE output level in ring periods: stretch is the measured period over 100 ps
* and lag delays the data. PRBS7 (density 0.5) up to 9.4 ns of ring time, a mid-bit
* where both patterns agree, then PRBS7 with every bit doubled (density 0.25)
Vp50 pattern50 0 pwl(
+ {0.0p*stretch+lag} 0.0 {12.5p*stretch+lag} 1 {37.5p*stretch+lag} 1 {62.5p*stretch+lag} -1 {637.5p*stretch+lag} -1 {662.5p*stretch+lag} 1
+ {737.5p*stretch+lag} 1 {762.5p*stretch+lag} -1 {1237.5p*stretch+lag} -1 {1262.5p*stretch+lag} 1 {1437.5p*stretch+lag} 1 {1462.5p*stretch+lag} -1
+ {1837.5p*stretch+lag} -1 {1862.5p*stretch+lag} 1 {1937.5p*stretch+lag} 1 {1962.5p*stretch+lag} -1 {2037.5p*stretch+lag} -1 {2062.5p*stretch+lag} 1
+ {2137.5p*stretch+lag} 1 {2162.5p*stretch+lag} -1 {2437.5p*stretch+lag} -1 {2462.5p*stretch+lag} 1 {2837.5p*stretch+lag} 1 {2862.5p*stretch+lag} -1
+ {3037.5p*stretch+lag} -1 {3062.5p*stretch+lag} 1 {3137.5p*stretch+lag} 1 {3162.5p*stretch+lag} -1 {3437.5p*stretch+lag} -1 {3462.5p*stretch+lag} 1
+ {3537.5p*stretch+lag} 1 {3562.5p*stretch+lag} -1 {3637.5p*stretch+lag} -1 {3662.5p*stretch+lag} 1 {3837.5p*stretch+lag} 1 {3862.5p*stretch+lag} -1
+ {4037.5p*stretch+lag} -1 {4062.5p*stretch+lag} 1 {4337.5p*stretch+lag} 1 {4362.5p*stretch+lag} -1 {4437.5p*stretch+lag} -1 {4462.5p*stretch+lag} 1
+ {4537.5p*stretch+lag} 1 {4562.5p*stretch+lag} -1 {4637.5p*stretch+lag} -1 {4662.5p*stretch+lag} 1 {4737.5p*stretch+lag} 1 {4762.5p*stretch+lag} -1
+ {4937.5p*stretch+lag} -1 {4962.5p*stretch+lag} 1 {5437.5p*stretch+lag} 1 {5462.5p*stretch+lag} -1 {5537.5p*stretch+lag} -1 {5562.5p*stretch+lag} 1
+ {5637.5p*stretch+lag} 1 {5662.5p*stretch+lag} -1 {6037.5p*stretch+lag} -1 {6062.5p*stretch+lag} 1 {6337.5p*stretch+lag} 1 {6362.5p*stretch+lag} -1
+ {6637.5p*stretch+lag} -1 {6662.5p*stretch+lag} 1 {6737.5p*stretch+lag} 1 {6762.5p*stretch+lag} -1 {6937.5p*stretch+lag} -1 {6962.5p*stretch+lag} 1
+ {7037.5p*stretch+lag} 1 {7062.5p*stretch+lag} -1 {7237.5p*stretch+lag} -1 {7262.5p*stretch+lag} 1 {7437.5p*stretch+lag} 1 {7462.5p*stretch+lag} -1
+ {7537.5p*stretch+lag} -1 {7562.5p*stretch+lag} 1 {7737.5p*stretch+lag} 1 {7762.5p*stretch+lag} -1 {7837.5p*stretch+lag} -1 {7862.5p*stretch+lag} 1
+ {7937.5p*stretch+lag} 1 {7962.5p*stretch+lag} -1 {8037.5p*stretch+lag} -1 {8062.5p*stretch+lag} 1 {8237.5p*stretch+lag} 1 {8262.5p*stretch+lag} -1
+ {8337.5p*stretch+lag} -1 {8362.5p*stretch+lag} 1 {8737.5p*stretch+lag} 1 {8762.5p*stretch+lag} -1 {8837.5p*stretch+lag} -1 {8862.5p*stretch+lag} 1
+ {9037.5p*stretch+lag} 1 {9062.5p*stretch+lag} -1 {9337.5p*stretch+lag} -1 {9362.5p*stretch+lag} 1 {9537.5p*stretch+lag} 1 {9562.5p*stretch+lag} -1
+ {9637.5p*stretch+lag} -1 {9662.5p*stretch+lag} 1 {9737.5p*stretch+lag} 1 {9762.5p*stretch+lag} -1 {9937.5p*stretch+lag} -1 {9962.5p*stretch+lag} 1
+ {10037.5p*stretch+lag} 1 {10062.5p*stretch+lag} -1 {10137.5p*stretch+lag} -1 {10162.5p*stretch+lag} 1 {10437.5p*stretch+lag} 1 {10462.5p*stretch+lag} -1
+ {10537.5p*stretch+lag} -1 {10562.5p*stretch+lag} 1 {10837.5p*stretch+lag} 1 {10862.5p*stretch+lag} -1 {11037.5p*stretch+lag} -1 {11062.5p*stretch+lag} 1
+ {11237.5p*stretch+lag} 1 {11262.5p*stretch+lag} -1 {11437.5p*stretch+lag} -1 {11462.5p*stretch+lag} 1 {11537.5p*stretch+lag} 1 {11562.5p*stretch+lag} -1
+ {11637.5p*stretch+lag} -1 {11662.5p*stretch+lag} 1 {11737.5p*stretch+lag} 1 {11762.5p*stretch+lag} -1 {11837.5p*stretch+lag} -1 {11862.5p*stretch+lag} 1
+ {11937.5p*stretch+lag} 1 {11962.5p*stretch+lag} -1 {12037.5p*stretch+lag} -1 {12062.5p*stretch+lag} 1 {12712.5p*stretch+lag} 1)
Vp25 pattern25 0 pwl(
+ {0.0p*stretch+lag} 0.0 {12.5p*stretch+lag} 1 {137.5p*stretch+lag} 1 {162.5p*stretch+lag} -1 {1337.5p*stretch+lag} -1 {1362.5p*stretch+lag} 1
+ {1537.5p*stretch+lag} 1 {1562.5p*stretch+lag} -1 {2537.5p*stretch+lag} -1 {2562.5p*stretch+lag} 1 {2937.5p*stretch+lag} 1 {2962.5p*stretch+lag} -1
+ {3737.5p*stretch+lag} -1 {3762.5p*stretch+lag} 1 {3937.5p*stretch+lag} 1 {3962.5p*stretch+lag} -1 {4137.5p*stretch+lag} -1 {4162.5p*stretch+lag} 1
+ {4337.5p*stretch+lag} 1 {4362.5p*stretch+lag} -1 {4937.5p*stretch+lag} -1 {4962.5p*stretch+lag} 1 {5737.5p*stretch+lag} 1 {5762.5p*stretch+lag} -1
+ {6137.5p*stretch+lag} -1 {6162.5p*stretch+lag} 1 {6337.5p*stretch+lag} 1 {6362.5p*stretch+lag} -1 {6937.5p*stretch+lag} -1 {6962.5p*stretch+lag} 1
+ {7137.5p*stretch+lag} 1 {7162.5p*stretch+lag} -1 {7337.5p*stretch+lag} -1 {7362.5p*stretch+lag} 1 {7737.5p*stretch+lag} 1 {7762.5p*stretch+lag} -1
+ {8137.5p*stretch+lag} -1 {8162.5p*stretch+lag} 1 {8737.5p*stretch+lag} 1 {8762.5p*stretch+lag} -1 {8937.5p*stretch+lag} -1 {8962.5p*stretch+lag} 1
+ {9137.5p*stretch+lag} 1 {9162.5p*stretch+lag} -1 {9337.5p*stretch+lag} -1 {9362.5p*stretch+lag} 1 {9537.5p*stretch+lag} 1 {9562.5p*stretch+lag} -1
+ {9937.5p*stretch+lag} -1 {9962.5p*stretch+lag} 1 {10937.5p*stretch+lag} 1 {10962.5p*stretch+lag} -1 {11137.5p*stretch+lag} -1 {11162.5p*stretch+lag} 1
+ {11337.5p*stretch+lag} 1 {11362.5p*stretch+lag} -1 {12137.5p*stretch+lag} -1 {12162.5p*stretch+lag} 1 {12737.5p*stretch+lag} 1 {12762.5p*stretch+lag} -1
+ {13337.5p*stretch+lag} -1 {13362.5p*stretch+lag} 1 {13537.5p*stretch+lag} 1 {13562.5p*stretch+lag} -1 {13937.5p*stretch+lag} -1 {13962.5p*stretch+lag} 1
+ {14137.5p*stretch+lag} 1 {14162.5p*stretch+lag} -1 {14537.5p*stretch+lag} -1 {14562.5p*stretch+lag} 1 {14937.5p*stretch+lag} 1 {14962.5p*stretch+lag} -1
+ {15137.5p*stretch+lag} -1 {15162.5p*stretch+lag} 1 {15537.5p*stretch+lag} 1 {15562.5p*stretch+lag} -1 {15737.5p*stretch+lag} -1 {15762.5p*stretch+lag} 1
+ {15937.5p*stretch+lag} 1 {15962.5p*stretch+lag} -1 {16137.5p*stretch+lag} -1 {16162.5p*stretch+lag} 1 {16537.5p*stretch+lag} 1 {16562.5p*stretch+lag} -1
+ {16737.5p*stretch+lag} -1 {16762.5p*stretch+lag} 1 {17537.5p*stretch+lag} 1 {17562.5p*stretch+lag} -1 {17737.5p*stretch+lag} -1 {17762.5p*stretch+lag} 1
+ {18137.5p*stretch+lag} 1 {18162.5p*stretch+lag} -1 {18737.5p*stretch+lag} -1 {18762.5p*stretch+lag} 1 {19137.5p*stretch+lag} 1 {19162.5p*stretch+lag} -1
+ {19337.5p*stretch+lag} -1 {19362.5p*stretch+lag} 1 {19537.5p*stretch+lag} 1 {19562.5p*stretch+lag} -1 {19937.5p*stretch+lag} -1 {19962.5p*stretch+lag} 1
+ {20137.5p*stretch+lag} 1 {20162.5p*stretch+lag} -1 {20337.5p*stretch+lag} -1 {20362.5p*stretch+lag} 1 {20937.5p*stretch+lag} 1 {20962.5p*stretch+lag} -1
+ {21137.5p*stretch+lag} -1 {21162.5p*stretch+lag} 1 {21737.5p*stretch+lag} 1 {21762.5p*stretch+lag} -1 {22137.5p*stretch+lag} -1 {22162.5p*stretch+lag} 1
+ {22537.5p*stretch+lag} 1 {22562.5p*stretch+lag} -1 {22937.5p*stretch+lag} -1 {22962.5p*stretch+lag} 1 {23137.5p*stretch+lag} 1 {23162.5p*stretch+lag} -1
+ {23337.5p*stretch+lag} -1 {23362.5p*stretch+lag} 1 {23537.5p*stretch+lag} 1 {23562.5p*stretch+lag} -1 {23737.5p*stretch+lag} -1 {23762.5p*stretch+lag} 1
+ {23937.5p*stretch+lag} 1 {23962.5p*stretch+lag} -1 {24137.5p*stretch+lag} -1 {24162.5p*stretch+lag} 1 {25412.5p*stretch+lag} 1)
Vdensity density 0 pwl(0 1 {9.4n*stretch+lag} 1 {9.401n*stretch+lag} 0)
Bdp data_source_p 0 V={vcc}-0.15+0.15*(v(density)*v(pattern50)+(1-v(density))*v(pattern25))
Bdn data_source_n 0 V={vcc}-0.15-0.15*(v(density)*v(pattern50)+(1-v(density))*v(pattern25))
Rdp data_source_p data_p 50
Rdn data_source_n data_n 50

* detector path
xconv data_p data_n conv_p conv_n vbn vcc vdd 0 pd_converter
Cw_conv_p conv_p 0 5f
Cw_conv_n conv_n 0 5f
xpd conv_p conv_n lo_p lo_n pd_p pd_n vbn vdd 0 phase_detector
Cw_pd_p pd_p 0 5f
Cw_pd_n pd_n 0 5f
Venable enable 0 {vdd}
Vgain0 gain0 0 0
Vgain1 gain1 0 0
xvi pd_p pd_n enable gain0 gain1 0 0 vi_p vi_n vbn vdd 0 vi_stage
Vam_p vi_p ctl_p 0
Vam_n vi_n ctl_n 0
Vpreset preset 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
xfilter ctl_p ctl_n preset vdd 0 loop_filter
* ring control input, estimated
Cring_p ctl_p 0 20f
Cring_n ctl_n 0 20f

.options klu

.control
set num_threads=1
let half = @vdd[dc]/2
let ring_ui = 100e-12
* ring's band code per ring period: the band table is near geometric, 0.49 % a code
let code_step = 0.00485

* bookkeeping vectors live in the const plot, created before the first analysis
let point = 0
let pass = 0
let slot = 0
let index = 0
let count = 0
let value = 0
let guess = 0
let code = 70
let period = 0
let stretch = 1
let lag = 0
let source_edge = 0
let probe_at = 0
let late = 0
let measured_d25 = 1
let first_delay = 0
let last_delay = 0
let finish = 0
let step = 0
let cell = 0
let bit = 0
let level = 0
let path_delay = 0
let band_code = 0
let ring_period_ps = 0
let search_from = 0
let bin_from = 0
let bin_to = 0
let threshold = 0
let next_edge = 0
let run = 0
let window_from = 0
let window_to = 0
let edges = vector(2)*0
let scan = vector(4)*0
let clock = vector(2)*0
let output = vector(4)*0
let pd_mean = vector(4)*0
let lock = vector(4)*0
let open_at = vector(4)*0
let close_at = vector(4)*0
let depth = vector(4)*0
let delay = vector(4)*0
let drift = vector(4)*0
let cm_low = vector(4)*0
let cm_high = vector(4)*0
let charge = vector(28)*0
let charge_count = vector(28)*0
let bins = vector(22)*0
let result_error = vector(2)*0
let result_kpd = vector(2)*0
let result_open = vector(2)*0
let result_close = vector(2)*0
let result_vs = vector(2)*0
let sum_lock = 0
let sum_open = 0
let sum_close = 0
let sum_depth = 0
let sum_delay = 0
let least_floor = 1
let least_overlap = 1
let most_reverse = 0
compose edges50 values 4050.0e-12 4350.0e-12 4450.0e-12 4550.0e-12 4650.0e-12 4750.0e-12 4950.0e-12 5450.0e-12 5550.0e-12 5650.0e-12 6050.0e-12 6350.0e-12 6650.0e-12 6750.0e-12 6950.0e-12 7050.0e-12 7250.0e-12 7450.0e-12 7550.0e-12 7750.0e-12 7850.0e-12 7950.0e-12 8050.0e-12 8250.0e-12 8350.0e-12 8750.0e-12 8850.0e-12 9050.0e-12
compose edges25 values 12150.0e-12 12750.0e-12 13350.0e-12 13550.0e-12 13950.0e-12 14150.0e-12 14550.0e-12 14950.0e-12 15150.0e-12 15550.0e-12 15750.0e-12 15950.0e-12 16150.0e-12 16550.0e-12

* band: a run at code 70 and two corrections from the geometric table; the period of the last
* code, over 15 periods, times the data
let pass = 0
while pass < 3
  alterparam band = $&code
  reset
  save v(i_p) v(i_n) v(lo_p) v(lo_n) v(pd_p) v(pd_n) i(vam_p) i(vam_n) v(xpd.phase_a) v(xpd.phase_b) v(xpd.tail) @n.xpd.xm9.nsg13_lv_nmos[ids] @n.xpd.xm10.nsg13_lv_nmos[ids] @n.xpd.xm6.nsg13_lv_nmos[ids] @n.xpd.xm8.nsg13_lv_nmos[ids]
  if pass < 2
    tran 1p 2n 0 5p
    meas tran ring_first when v(i_p)=v(i_n) rise=1 td=0.8n > /dev/null
    meas tran ring_last when v(i_p)=v(i_n) rise=6 td=0.8n > /dev/null
    let period = (ring_last - ring_first)/5
  else
    tran 1p 3.2n 0 5p
    meas tran ring_first when v(i_p)=v(i_n) rise=1 td=1.2n > /dev/null
    meas tran ring_last when v(i_p)=v(i_n) rise=16 td=1.2n > /dev/null
    let period = (ring_last - ring_first)/15
  end
  if pass < 2
    let code = floor(code + ln(period/ring_ui)/code_step + 0.5)
    if code > 127
      let code = 127
    end
    if code < 0
      let code = 0
    end
  end
  let pass = pass + 1
end
let stretch = period/ring_ui
alterparam stretch = $&stretch
let const.band_code = code
let const.ring_period_ps = period*1e12

* coarse scan a quarter period apart, taking the stable zero of its first harmonic; the
* scan reads the sampled output, whose settling is common to the four runs
let point = 0
while point < 4
  let lag = (100e-12 - point*25e-12)*stretch
  alterparam lag = $&lag
  reset
  save v(i_p) v(i_n) v(lo_p) v(lo_n) v(pd_p) v(pd_n) i(vam_p) i(vam_n) v(xpd.phase_a) v(xpd.phase_b) v(xpd.tail) @n.xpd.xm9.nsg13_lv_nmos[ids] @n.xpd.xm10.nsg13_lv_nmos[ids] @n.xpd.xm6.nsg13_lv_nmos[ids] @n.xpd.xm8.nsg13_lv_nmos[ids]
  tran 1p 2n 0 5p
  let sampled = v(pd_p)-v(pd_n)
  meas tran mean_sampled avg sampled from=1.2n to=2n > /dev/null
  let scan[point] = mean_sampled
  let point = point + 1
end
let harmonic = (scan[0]-scan[2]) + j(scan[3]-scan[1])
let guess = (-ph(harmonic)-pi/2)/(2*pi)*100e-12
while guess < 0
  let guess = guess + 100e-12
end

* two clock delays 5 ps either side, each run taking both densities
let point = 0
while point < 2
  let clock[point] = guess + (2*point - 1)*5e-12
  let lag = (100e-12 - clock[point])*stretch
  alterparam lag = $&lag
  reset
  save v(i_p) v(i_n) v(lo_p) v(lo_n) v(pd_p) v(pd_n) i(vam_p) i(vam_n) v(xpd.phase_a) v(xpd.phase_b) v(xpd.tail) @n.xpd.xm9.nsg13_lv_nmos[ids] @n.xpd.xm10.nsg13_lv_nmos[ids] @n.xpd.xm6.nsg13_lv_nmos[ids] @n.xpd.xm8.nsg13_lv_nmos[ids]
  let finish = 16.75e-9*stretch + lag + 0.35e-9
  tran 1p $&finish 0 5p
  let current = (i(vam_p)-i(vam_n))/2
  let sampled = v(pd_p)-v(pd_n)
  let common = (v(pd_p)+v(pd_n))/2
  let phase = v(lo_p)-v(lo_n)
  let pair_total = @n.xpd.xm9.nsg13_lv_nmos[ids] + @n.xpd.xm10.nsg13_lv_nmos[ids]
  let pair_difference = @n.xpd.xm9.nsg13_lv_nmos[ids] - @n.xpd.xm10.nsg13_lv_nmos[ids]
  let pass = 0
  while pass < 2
    if pass = 0
      let edges = edges50*stretch + lag
      let window_from = 4.0e-9*stretch + lag
      let window_to = 9.35e-9*stretch + lag
    else
      let edges = edges25*stretch + lag
      let window_from = 11.4e-9*stretch + lag
      let window_to = 16.75e-9*stretch + lag
    end
    let count = length(edges)
    meas tran mean_current avg current from=$&window_from to=$&window_to > /dev/null
    meas tran mean_sampled avg sampled from=$&window_from to=$&window_to > /dev/null

    * output common mode in 0.5 ns bins
    let index = 0
    let slot = 2*pass + point
    let cm_low[slot] = 10
    let cm_high[slot] = -10
    while index < 10
      let bin_from = window_from + index*0.5e-9
      let bin_to = bin_from + 0.5e-9
      meas tran cm_bin avg common from=$&bin_from to=$&bin_to > /dev/null
      let cell = 11*pass + index
      let bins[cell] = cm_bin
      if cm_bin < cm_low[slot]
        let cm_low[slot] = cm_bin
      end
      if cm_bin > cm_high[slot]
        let cm_high[slot] = cm_bin
      end
      let index = index + 1
    end

    * the path to the gates can be longer than a bit: its delay is taken from the first edge
    * of the window, which follows at least two quiet bits, and each edge is searched from
    * 40 ps before that delay
    let search_from = edges[0]
    meas tran first_cross when v(xpd.phase_a)=v(xpd.phase_b) td=$&search_from cross=1 > /dev/null
    let path_delay = first_cross - edges[0]
    let index = 0
    let sum_lock = 0
    let sum_open = 0
    let sum_close = 0
    let sum_depth = 0
    let sum_delay = 0
    while index < count
      let source_edge = edges[index]

      * closing gate: the phase that is high 60 ps after the gates cross
      let search_from = source_edge + path_delay - 40e-12
      meas tran gates_cross when v(xpd.phase_a)=v(xpd.phase_b) td=$&search_from cross=1 > /dev/null
      let probe_at = gates_cross + 60e-12
      meas tran level_a find v(xpd.phase_a) at=$&probe_at > /dev/null
      if level_a > half
        meas tran closing when v(xpd.phase_a)=$&half td=$&search_from rise=1 > /dev/null
        meas tran make_low when v(xpd.phase_a)=0.4 td=$&search_from rise=1 > /dev/null
        meas tran break_low when v(xpd.phase_b)=0.4 td=$&search_from fall=1 > /dev/null
        let plate_current = @n.xpd.xm8.nsg13_lv_nmos[ids]
      else
        meas tran closing when v(xpd.phase_b)=$&half td=$&search_from rise=1 > /dev/null
        meas tran make_low when v(xpd.phase_b)=0.4 td=$&search_from rise=1 > /dev/null
        meas tran break_low when v(xpd.phase_a)=0.4 td=$&search_from fall=1 > /dev/null
        let plate_current = @n.xpd.xm6.nsg13_lv_nmos[ids]
      end
      if make_low - break_low < least_overlap
        let least_overlap = make_low - break_low
      end
      meas tran crossing when phase=0 td=$&closing rise=1 > /dev/null

      * flip: tail before the break and its lowest point within 60 ps
      let probe_at = break_low - 5e-12
      meas tran rest find v(xpd.tail) at=$&probe_at > /dev/null
      let late = closing + 60e-12
      meas tran bottom min v(xpd.tail) from=$&closing to=$&late > /dev/null
      if bottom < least_floor
        let least_floor = bottom
      end
      meas tran leak min plate_current from=$&closing to=$&late > /dev/null
      if -leak > most_reverse
        let most_reverse = -leak
      end

      * window: the pair current above a quarter of its peak over its level before the break;
      * it ends where the current falls back through that level
      let probe_at = break_low - 2e-12
      meas tran idle find pair_total at=$&probe_at > /dev/null
      meas tran peak max pair_total from=$&closing to=$&late > /dev/null
      let threshold = idle + (peak - idle)/4
      let probe_at = break_low - 10e-12
      meas tran opening when pair_total=$&threshold td=$&probe_at rise=1 > /dev/null
      meas tran window_end when pair_total=$&threshold td=$&opening fall=1 > /dev/null

      * net differential charge from the window's end to the next data edge, by run length
      if index < count - 1
        let cell = index + 1
        let next_edge = edges[cell]
        let run = floor((next_edge - source_edge)/period + 0.5)
        let probe_at = next_edge + (closing - source_edge)
        if run < 8
          meas tran after integ pair_difference from=$&window_end to=$&probe_at > /dev/null
          let cell = 7*(2*pass + point) + run - 1
          let charge[cell] = charge[cell] + after
          let charge_count[cell] = charge_count[cell] + 1
        end
      end

      let sum_lock = sum_lock + crossing - closing
      if index = 0
        let first_delay = crossing - closing
      end
      let last_delay = crossing - closing
      let sum_open = sum_open + opening - closing
      let sum_close = sum_close + window_end - closing
      let sum_depth = sum_depth + rest - bottom
      let sum_delay = sum_delay + closing - source_edge
      let index = index + 1
    end
    let slot = 2*pass + point
    let drift[slot] = last_delay - first_delay
    let output[slot] = mean_current
    let pd_mean[slot] = mean_sampled
    let lock[slot] = sum_lock/count
    let open_at[slot] = sum_open/count
    let close_at[slot] = sum_close/count
    let depth[slot] = sum_depth/count
    let delay[slot] = sum_delay/count
    let pass = pass + 1
  end
  let point = point + 1
end

* slope of the mean output against the measured delay, positive at the stable point; the
* data moves the ring's phase a little, so the measured delays are used, not the set ones. Each
* run's lock point is corrected to zero output through it, and the two runs are averaged
let pass = 0
while pass < 2
  let slot = 2*pass
  let result_open[pass] = (open_at[slot] + open_at[slot+1])/2*1e12
  let result_close[pass] = (close_at[slot] + close_at[slot+1])/2*1e12
  let step = lock[slot+1] - lock[slot]
  let value = step*1e12
  if pass = 0
    echo "delay_step_d50_ps = $&value"
  else
    echo "delay_step_d25_ps = $&value"
  end
  if step < 0.5e-12
    if pass = 0
      echo the two clock delays did not move the measured delay at density 0.5
      quit 1
    end
    * the lane reads density 0.5 alone; without density 0.25 no lock_error_ps is printed,
    * which fails the row
    echo the two clock delays did not move the measured delay at density 0.25
    let measured_d25 = 0
    break
  end
  let slope = (output[slot+1]-output[slot])/step
  if slope <= 0
    echo no stable lock point between the two clock delays
    if pass = 0
      quit 1
    end
    let measured_d25 = 0
    break
  end
  let corrected = (lock[slot] - output[slot]/slope + lock[slot+1] - output[slot+1]/slope)/2
  let result_error[pass] = (corrected - 25e-12)*1e12
  let result_kpd[pass] = (pd_mean[slot+1]-pd_mean[slot])/step*100e-12
  let result_vs[pass] = pd_mean[slot] - (pd_mean[slot+1]-pd_mean[slot])*output[slot]/(output[slot+1]-output[slot])
  let pass = pass + 1
end

let lock_error_d50_ps = result_error[0]
let lock_error_d25_ps = result_error[1]
let lock_error_ps = result_error[0]
if abs(result_error[1]) > abs(result_error[0])
  let lock_error_ps = result_error[1]
end
let kpd_d50_v_per_ui = result_kpd[0]
let sampled_at_lock_d50_mv = result_vs[0]*1e3
let window_open_d50_ps = result_open[0]
let window_open_d25_ps = result_open[1]
let window_close_d50_ps = result_close[0]
let window_close_d25_ps = result_close[1]
let window_ui_d50 = (result_close[0] - result_open[0])/100
let window_ui_d25 = (result_close[1] - result_open[1])/100
let window_centre_d50_ps = (result_close[0] + result_open[0])/2
let window_centre_d25_ps = (result_close[1] + result_open[1])/2
let flip_depth_v = mean(depth)
let tail_floor_v = least_floor
let nonoverlap_min_ps = least_overlap*1e12
let reverse_current_ua = most_reverse*1e6
let d_pd_ps = mean(delay)*1e12
let drift_d50_ps = (drift[0] + drift[1])/2*1e12
let drift_d25_ps = (drift[2] + drift[3])/2*1e12
let kpd_d25_v_per_ui = result_kpd[1]
let sampled_at_lock_d25_mv = result_vs[1]*1e3

* charge after the window by run length, both runs and densities pooled; a length that no
* window holds is left out
let run = 0
let charge_run_fc = vector(7)*0
let present = vector(7)*0
let charge_low = 1e3
let charge_high = -1e3
let lengths = 0
while run < 7
  let value = 0
  let count = 0
  let slot = 0
  while slot < 4
    let cell = 7*slot + run
    let value = value + charge[cell]
    let count = count + charge_count[cell]
    let slot = slot + 1
  end
  if count > 0
    let charge_run_fc[run] = value/count*1e15
    if charge_run_fc[run] < charge_low
      let charge_low = charge_run_fc[run]
    end
    if charge_run_fc[run] > charge_high
      let charge_high = charge_run_fc[run]
    end
    let present[run] = 1
    let lengths = lengths + 1
  end
  let run = run + 1
end
if lengths < 2
  echo too few run lengths in the windows
  quit 1
end
let charge_after_spread_fc = charge_high - charge_low
let cm_d50_v = (cm_low[0] + cm_high[0])/2
let cm_d25_v = (cm_low[2] + cm_high[2])/2
let cm_span_mv = (vecmax(cm_high) - vecmin(cm_low))*1e3

echo "band_code = $&band_code"
echo "ring_period_ps = $&ring_period_ps"
print lock_error_d50_ps kpd_d50_v_per_ui sampled_at_lock_d50_mv
if measured_d25 = 1
  print lock_error_ps lock_error_d25_ps kpd_d25_v_per_ui sampled_at_lock_d25_mv
end
print window_open_d50_ps window_close_d50_ps window_ui_d50 window_centre_d50_ps
print window_open_d25_ps window_close_d25_ps window_ui_d25 window_centre_d25_ps
print flip_depth_v tail_floor_v nonoverlap_min_ps reverse_current_ua d_pd_ps drift_d50_ps drift_d25_ps
print charge_after_spread_fc cm_d50_v cm_d25_v cm_span_mv
let run = 0
while run < 7
  let value = charge_run_fc[run]
  let bit = run + 1
  if present[run] > 0
    echo "charge_after_fc_run$&bit = $&value"
  end
  let run = run + 1
end
let index = 0
while index < 10
  let cell = 11 + index
  let value = bins[index]
  let level = bins[cell]
  echo "cm_d50_v_bin$&index = $&value"
  echo "cm_d25_v_bin$&index = $&level"
  let index = index + 1
end
quit 0
.endc
.end
