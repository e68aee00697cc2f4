detector bench: lock point of the charge-sampling phase detector on the ring's I phase
* the data are held off until the control block sets lag
.param lag=1 shift=0 stretch=1 band=70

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

* data at the CTLE output level in ring periods: stretch is the measured period over 100 ps,
* lag delays the data and shift delays density 0.25 further. PRBS7 (density 0.5) up to
* 7.4 ns of ring time, a mid-bit where both patterns agree, then PRBS7 with every bit
* doubled (density 0.25). The data start at zero differential, so the converter's coupled
* outputs start at its trip point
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
+ {0.0p*stretch+lag+shift} 0.0 {12.5p*stretch+lag+shift} 1 {137.5p*stretch+lag+shift} 1 {162.5p*stretch+lag+shift} -1 {1337.5p*stretch+lag+shift} -1 {1362.5p*stretch+lag+shift} 1
+ {1537.5p*stretch+lag+shift} 1 {1562.5p*stretch+lag+shift} -1 {2537.5p*stretch+lag+shift} -1 {2562.5p*stretch+lag+shift} 1 {2937.5p*stretch+lag+shift} 1 {2962.5p*stretch+lag+shift} -1
+ {3737.5p*stretch+lag+shift} -1 {3762.5p*stretch+lag+shift} 1 {3937.5p*stretch+lag+shift} 1 {3962.5p*stretch+lag+shift} -1 {4137.5p*stretch+lag+shift} -1 {4162.5p*stretch+lag+shift} 1
+ {4337.5p*stretch+lag+shift} 1 {4362.5p*stretch+lag+shift} -1 {4937.5p*stretch+lag+shift} -1 {4962.5p*stretch+lag+shift} 1 {5737.5p*stretch+lag+shift} 1 {5762.5p*stretch+lag+shift} -1
+ {6137.5p*stretch+lag+shift} -1 {6162.5p*stretch+lag+shift} 1 {6337.5p*stretch+lag+shift} 1 {6362.5p*stretch+lag+shift} -1 {6937.5p*stretch+lag+shift} -1 {6962.5p*stretch+lag+shift} 1
+ {7137.5p*stretch+lag+shift} 1 {7162.5p*stretch+lag+shift} -1 {7337.5p*stretch+lag+shift} -1 {7362.5p*stretch+lag+shift} 1 {7737.5p*stretch+lag+shift} 1 {7762.5p*stretch+lag+shift} -1
+ {8137.5p*stretch+lag+shift} -1 {8162.5p*stretch+lag+shift} 1 {8737.5p*stretch+lag+shift} 1 {8762.5p*stretch+lag+shift} -1 {8937.5p*stretch+lag+shift} -1 {8962.5p*stretch+lag+shift} 1
+ {9137.5p*stretch+lag+shift} 1 {9162.5p*stretch+lag+shift} -1 {9337.5p*stretch+lag+shift} -1 {9362.5p*stretch+lag+shift} 1 {9537.5p*stretch+lag+shift} 1 {9562.5p*stretch+lag+shift} -1
+ {9937.5p*stretch+lag+shift} -1 {9962.5p*stretch+lag+shift} 1 {10937.5p*stretch+lag+shift} 1 {10962.5p*stretch+lag+shift} -1 {11137.5p*stretch+lag+shift} -1 {11162.5p*stretch+lag+shift} 1
+ {11337.5p*stretch+lag+shift} 1 {11362.5p*stretch+lag+shift} -1 {12137.5p*stretch+lag+shift} -1 {12162.5p*stretch+lag+shift} 1 {12737.5p*stretch+lag+shift} 1 {12762.5p*stretch+lag+shift} -1
+ {13337.5p*stretch+lag+shift} -1 {13362.5p*stretch+lag+shift} 1 {13537.5p*stretch+lag+shift} 1 {13562.5p*stretch+lag+shift} -1 {13937.5p*stretch+lag+shift} -1 {13962.5p*stretch+lag+shift} 1
+ {14137.5p*stretch+lag+shift} 1 {14162.5p*stretch+lag+shift} -1 {14537.5p*stretch+lag+shift} -1 {14562.5p*stretch+lag+shift} 1 {14937.5p*stretch+lag+shift} 1 {14962.5p*stretch+lag+shift} -1
+ {15137.5p*stretch+lag+shift} -1 {15162.5p*stretch+lag+shift} 1 {15537.5p*stretch+lag+shift} 1 {15562.5p*stretch+lag+shift} -1 {15737.5p*stretch+lag+shift} -1 {15762.5p*stretch+lag+shift} 1
+ {15937.5p*stretch+lag+shift} 1 {15962.5p*stretch+lag+shift} -1 {16137.5p*stretch+lag+shift} -1 {16162.5p*stretch+lag+shift} 1 {16537.5p*stretch+lag+shift} 1 {16562.5p*stretch+lag+shift} -1
+ {16737.5p*stretch+lag+shift} -1 {16762.5p*stretch+lag+shift} 1 {17537.5p*stretch+lag+shift} 1 {17562.5p*stretch+lag+shift} -1 {17737.5p*stretch+lag+shift} -1 {17762.5p*stretch+lag+shift} 1
+ {18137.5p*stretch+lag+shift} 1 {18162.5p*stretch+lag+shift} -1 {18737.5p*stretch+lag+shift} -1 {18762.5p*stretch+lag+shift} 1 {19137.5p*stretch+lag+shift} 1 {19162.5p*stretch+lag+shift} -1
+ {19337.5p*stretch+lag+shift} -1 {19362.5p*stretch+lag+shift} 1 {19537.5p*stretch+lag+shift} 1 {19562.5p*stretch+lag+shift} -1 {19937.5p*stretch+lag+shift} -1 {19962.5p*stretch+lag+shift} 1
+ {20137.5p*stretch+lag+shift} 1 {20162.5p*stretch+lag+shift} -1 {20337.5p*stretch+lag+shift} -1 {20362.5p*stretch+lag+shift} 1 {20937.5p*stretch+lag+shift} 1 {20962.5p*stretch+lag+shift} -1
+ {21137.5p*stretch+lag+shift} -1 {21162.5p*stretch+lag+shift} 1 {21737.5p*stretch+lag+shift} 1 {21762.5p*stretch+lag+shift} -1 {22137.5p*stretch+lag+shift} -1 {22162.5p*stretch+lag+shift} 1
+ {22537.5p*stretch+lag+shift} 1 {22562.5p*stretch+lag+shift} -1 {22937.5p*stretch+lag+shift} -1 {22962.5p*stretch+lag+shift} 1 {23137.5p*stretch+lag+shift} 1 {23162.5p*stretch+lag+shift} -1
+ {23337.5p*stretch+lag+shift} -1 {23362.5p*stretch+lag+shift} 1 {23537.5p*stretch+lag+shift} 1 {23562.5p*stretch+lag+shift} -1 {23737.5p*stretch+lag+shift} -1 {23762.5p*stretch+lag+shift} 1
+ {23937.5p*stretch+lag+shift} 1 {23962.5p*stretch+lag+shift} -1 {24137.5p*stretch+lag+shift} -1 {24162.5p*stretch+lag+shift} 1 {25412.5p*stretch+lag+shift} 1)
Vdensity density 0 pwl(0 1 {7.4n*stretch+lag} 1 {7.401n*stretch+lag} 0)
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
let previous = 70
let periods = 6
let period = 0
let stretch = 1
let lag = 0
let shift = 0
let source_edge = 0
let search_from = 0
let probe_at = 0
let late = 0
let flip_start = 0
let half_depth = 0
let threshold = 0
let gap = 0
let limit = 0
let closed = 0
let measured_d25 = 1
let stable = 0
let slope = 0
let first_delay = 0
let last_delay = 0
let path_delay = 0
let finish = 0
let step = 0
let cell = 0
let bit = 0
let level = 0
let band_code = 0
let ring_period_ps = 0
let bin_from = 0
let bin_to = 0
let from_time = 0
let to_time = 0
let run = 0
let window_from = 0
let window_to = 0
let edges = vector(2)*0
let open_edge = vector(28)*0
let end_edge = vector(28)*0
let scan = vector(3)*0
let clock = vector(2)*0
let output = vector(4)*0
let pd_mean = vector(4)*0
let lock = vector(4)*0
let open_at = vector(4)*0
let end_at = vector(4)*0
let closed_count = vector(4)*0
let span_at = vector(4)*0
let centre_at = vector(4)*0
let depth = vector(4)*0
let floor_at = vector(4)*0
let width = vector(4)*0
let delay = vector(4)*0
let drift = vector(4)*0
let conv_p_offset = vector(4)*0
let conv_n_offset = vector(4)*0
let conv_p_centre = vector(4)*0
let conv_n_centre = vector(4)*0
let cm_low = vector(4)*0
let cm_high = vector(4)*0
let charge = vector(28)*0
let charge_count = vector(28)*0
let bins = vector(22)*0
let result_error = vector(2)*0
let result_kpd = vector(2)*0
let result_vs = vector(2)*0
let result_step = vector(2)*0
let sum_lock = 0
let sum_open = 0
let sum_end = 0
let sum_span = 0
let sum_centre = 0
let sum_depth = 0
let sum_floor = 0
let sum_width = 0
let sum_delay = 0
let least_floor = 1
let least_overlap = 1
let most_reverse = 0
compose edges50 values 2050.0e-12 2150.0e-12 2450.0e-12 2850.0e-12 3050.0e-12 3150.0e-12 3450.0e-12 3550.0e-12 3650.0e-12 3850.0e-12 4050.0e-12 4350.0e-12 4450.0e-12 4550.0e-12 4650.0e-12 4750.0e-12 4950.0e-12 5450.0e-12 5550.0e-12 5650.0e-12 6050.0e-12 6350.0e-12 6650.0e-12 6750.0e-12 6950.0e-12 7050.0e-12 7250.0e-12
compose edges25 values 8950.0e-12 9150.0e-12 9350.0e-12 9550.0e-12 9950.0e-12 10950.0e-12 11150.0e-12 11350.0e-12 12150.0e-12 12750.0e-12 13350.0e-12 13550.0e-12 13950.0e-12 14150.0e-12

* band: a run at code 70 and up to three corrections from the geometric table, with the data
* held off so that the ring runs free. Each run after the first reads as many periods as its
* 1.6 ns hold after 0.6 ns. The search stops at a correction of one code, and the period of the
* last code run times the data. A code at which the ring stops is halved back towards the
* code before it. The band sources are altered in place, since a reset reloads the kit's
* models, which costs more than a band run's analysis
save v(i_p) v(i_n)
let pass = 0
while pass < 4
  let level = @vdd[dc]*(floor(code/1) - 2*floor(code/2))
  alter vband0 = $&level
  let level = @vdd[dc]*(floor(code/2) - 2*floor(code/4))
  alter vband1 = $&level
  let level = @vdd[dc]*(floor(code/4) - 2*floor(code/8))
  alter vband2 = $&level
  let level = @vdd[dc]*(floor(code/8) - 2*floor(code/16))
  alter vband3 = $&level
  let level = @vdd[dc]*(floor(code/16) - 2*floor(code/32))
  alter vband4 = $&level
  let level = @vdd[dc]*(floor(code/32) - 2*floor(code/64))
  alter vband5 = $&level
  let level = @vdd[dc]*(floor(code/64) - 2*floor(code/128))
  alter vband6 = $&level
  tran 1p 1.6n 0 5p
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
    echo band run at code $&code: $&periods rising crossings, period $&period s
    let previous = code
    let code = floor(code + ln(period/ring_ui)/code_step + 0.5)
    if code > 127
      let code = 127
    end
    if code < 0
      let code = 0
    end
    if abs(code - previous) < 2
      let code = previous
      break
    end
    if pass = 3
      let code = previous
      break
    end
    let periods = floor(0.85e-9/(period*exp((previous - code)*code_step)))
  end
  let pass = pass + 1
end
let stretch = period/ring_ui
alterparam stretch = $&stretch
alterparam band = $&code
let band_code = code
let ring_period_ps = period*1e12

* coarse scan a third of a period apart, taking the stable zero of its first harmonic; the
* scan reads the sampled output, whose settling is common to the three runs and scales the
* harmonic without turning it
let point = 0
while point < 3
  let lag = (100e-12 - point*100e-12/3)*stretch
  alterparam lag = $&lag
  reset
  save v(pd_p) v(pd_n)
  tran 1p 1.2n 0 5p
  let sampled = v(pd_p)-v(pd_n)
  meas tran mean_sampled avg sampled from=0.7n to=1.2n > /dev/null
  let scan[point] = mean_sampled
  let point = point + 1
end
let harmonic = (scan[0] - (scan[1] + scan[2])/2) + j(sqrt(3)/2*(scan[2] - scan[1]))
let guess = (-ph(harmonic)-pi/2)/(2*pi)*100e-12
while guess < 0
  let guess = guess + 100e-12
end

* two clock delays 5 ps either side, each run taking both densities. The data pull the ring
* towards one phase, which left the two runs 0.93 ps apart at density 0.25 (run pdring-dev3,
* tt), so density 0.25 starts another 5 ps further out on each side
let point = 0
while point < 2
  let clock[point] = guess + (2*point - 1)*5e-12
  let lag = (100e-12 - clock[point])*stretch
  let shift = (1 - 2*point)*5e-12*stretch
  alterparam lag = $&lag
  alterparam shift = $&shift
  reset
  save v(lo_p) v(lo_n) v(pd_p) v(pd_n) i(vam_p) i(vam_n) v(xpd.phase_a) v(xpd.phase_b) v(xpd.tail) v(conv_p) v(conv_n) v(xconv.trip) @n.xpd.xm9.nsg13_lv_nmos[ids] @n.xpd.xm10.nsg13_lv_nmos[ids] @n.xpd.xm6.nsg13_lv_nmos[ids] @n.xpd.xm8.nsg13_lv_nmos[ids]
  let finish = 14.25e-9*stretch + lag + 0.15e-9
  let kept_from = 1.9e-9*stretch + lag
  tran 1p $&finish $&kept_from 5p

  * waveforms of this run
  let current = (i(vam_p)-i(vam_n))/2
  let sampled = v(pd_p)-v(pd_n)
  let common = (v(pd_p)+v(pd_n))/2
  let phase = v(lo_p)-v(lo_n)
  let conv_p_above = v(conv_p)-v(xconv.trip)
  let conv_n_above = v(conv_n)-v(xconv.trip)
  let pair_total = @n.xpd.xm9.nsg13_lv_nmos[ids] + @n.xpd.xm10.nsg13_lv_nmos[ids]
  let pair_difference = @n.xpd.xm9.nsg13_lv_nmos[ids] - @n.xpd.xm10.nsg13_lv_nmos[ids]
  let ground_a = @n.xpd.xm8.nsg13_lv_nmos[ids]
  let ground_b = @n.xpd.xm6.nsg13_lv_nmos[ids]

  * both densities of this run
  let pass = 0
  while pass < 2
    if pass = 0
      let edges = edges50*stretch + lag
      let window_from = 2.0e-9*stretch + lag
      let window_to = 7.35e-9*stretch + lag
    else
      let edges = edges25*stretch + lag + shift
      let window_from = 8.9e-9*stretch + lag
      let window_to = 14.25e-9*stretch + lag
    end
    let slot = 2*pass + point
    let count = length(edges)
    meas tran mean_current avg current from=$&window_from to=$&window_to > /dev/null
    meas tran mean_sampled avg sampled from=$&window_from to=$&window_to > /dev/null
    meas tran mean_conv_p avg conv_p_above from=$&window_from to=$&window_to > /dev/null
    meas tran mean_conv_n avg conv_n_above from=$&window_from to=$&window_to > /dev/null
    meas tran top_p max conv_p_above from=$&window_from to=$&window_to > /dev/null
    meas tran bottom_p min conv_p_above from=$&window_from to=$&window_to > /dev/null
    meas tran top_n max conv_n_above from=$&window_from to=$&window_to > /dev/null
    meas tran bottom_n min conv_n_above from=$&window_from to=$&window_to > /dev/null
    let conv_p_offset[slot] = mean_conv_p
    let conv_n_offset[slot] = mean_conv_n
    let conv_p_centre[slot] = (top_p + bottom_p)/2
    let conv_n_centre[slot] = (top_n + bottom_n)/2

    * output common mode in 0.5 ns bins
    let index = 0
    let cm_low[slot] = 10
    let cm_high[slot] = -10
    while index < 10
      let bin_from = window_from + index*0.5e-9
      let bin_to = bin_from + 0.5e-9
      meas tran cm_bin avg common from=$&bin_from to=$&bin_to > /dev/null
      let cell = 11*pass + index
      let bins[cell] = bins[cell] + cm_bin/2
      if cm_bin < cm_low[slot]
        let cm_low[slot] = cm_bin
      end
      if cm_bin > cm_high[slot]
        let cm_high[slot] = cm_bin
      end
      let index = index + 1
    end

    * the path to the gates is taken from the first edge after at least 2.5 bits without one,
    * so that a path longer than a bit cannot take the previous edge's crossing, and each
    * edge is searched from 40 ps before that delay
    let reference = 1
    while edges[reference] - edges[reference - 1] < 2.5*period
      let reference = reference + 1
      if reference = count
        echo no data edge after 2.5 quiet bits in the window
        quit 1
      end
    end
    let search_from = edges[reference]
    meas tran first_cross when v(xpd.phase_a)=v(xpd.phase_b) td=$&search_from cross=1 > /dev/null
    let path_delay = first_cross - edges[reference]
    let index = 0
    let sum_lock = 0
    let sum_open = 0
    let sum_end = 0
    let sum_depth = 0
    let sum_floor = 0
    let sum_width = 0
    let sum_delay = 0
    let closed = 0
    let sum_span = 0
    let sum_centre = 0
    while index < count
      let source_edge = edges[index]

      * reference edge: the switch gates' crossing; the closing gate is the one high 60 ps later
      let search_from = source_edge + path_delay - 40e-12
      meas tran gates_cross when v(xpd.phase_a)=v(xpd.phase_b) td=$&search_from cross=1 > /dev/null
      if gates_cross > source_edge + path_delay + period/2
        echo the gates did not cross within half a bit of the data edge at $&source_edge
        quit 1
      end
      let search_from = gates_cross - 40e-12
      let probe_at = gates_cross + 60e-12
      meas tran level_a find v(xpd.phase_a) at=$&probe_at > /dev/null
      if level_a > half
        meas tran make_low when v(xpd.phase_a)=0.4 td=$&search_from rise=1 > /dev/null
        meas tran break_low when v(xpd.phase_b)=0.4 td=$&search_from fall=1 > /dev/null
        let plate_current = ground_a
      else
        meas tran make_low when v(xpd.phase_b)=0.4 td=$&search_from rise=1 > /dev/null
        meas tran break_low when v(xpd.phase_a)=0.4 td=$&search_from fall=1 > /dev/null
        let plate_current = ground_b
      end
      if make_low - break_low < least_overlap
        let least_overlap = make_low - break_low
      end
      meas tran crossing when phase=0 td=$&gates_cross rise=1 > /dev/null

      * flip: tail before either switch moves, its lowest point and the dip's half-depth width
      let flip_start = break_low
      if make_low < break_low
        let flip_start = make_low
      end
      let probe_at = flip_start - 5e-12
      meas tran rest find v(xpd.tail) at=$&probe_at > /dev/null
      let late = gates_cross + 60e-12
      meas tran bottom min v(xpd.tail) from=$&flip_start to=$&late > /dev/null
      meas tran bottom_at min_at v(xpd.tail) from=$&flip_start to=$&late > /dev/null
      if bottom < least_floor
        let least_floor = bottom
      end
      meas tran leak min plate_current from=$&flip_start to=$&late > /dev/null
      if -leak > most_reverse
        let most_reverse = -leak
      end
      let half_depth = (rest + bottom)/2
      meas tran dip_start when v(xpd.tail)=$&half_depth td=$&flip_start fall=1 > /dev/null
      meas tran dip_end when v(xpd.tail)=$&half_depth td=$&dip_start rise=1 > /dev/null

      * window: the pair's total current above a tenth of its peak after the edge. Where the
      * current left from earlier edges stays above that until the flip, the opening is taken
      * a tenth of the way up from its lowest point. A window that has not closed 25 ps before
      * the next edge's gates cross is counted as open and left out of the end and the charge
      * after it
      let late = gates_cross + 80e-12
      meas tran peak max pair_total from=$&flip_start to=$&late > /dev/null
      meas tran peak_at max_at pair_total from=$&flip_start to=$&late > /dev/null
      if peak_at < flip_start + 1e-12
        echo no rise of the pair current after the edge at $&gates_cross
        quit 1
      end
      let probe_at = flip_start - 40e-12
      meas tran idle min pair_total from=$&probe_at to=$&peak_at > /dev/null
      let threshold = peak/10
      if idle > threshold
        let threshold = idle + (peak - idle)/10
      end
      meas tran opening when pair_total=$&threshold rise=last from=$&probe_at to=$&peak_at > /dev/null
      let gap = period
      if index < count - 1
        let cell = index + 1
        let gap = edges[cell] - source_edge
      end
      let limit = gates_cross + gap - 25e-12
      let threshold = peak/10
      let window_end = -1
      if limit > peak_at + 1e-12
        meas tran trough min pair_total from=$&peak_at to=$&limit > /dev/null
        if trough < threshold
          meas tran window_end when pair_total=$&threshold td=$&peak_at fall=1 > /dev/null
        end
      end
      let open_edge[index] = opening
      let end_edge[index] = window_end
      if window_end > 0
        let sum_end = sum_end + window_end - gates_cross
        let sum_span = sum_span + window_end - opening
        let sum_centre = sum_centre + (window_end + opening)/2 - gates_cross
        let closed = closed + 1
      end

      let sum_lock = sum_lock + crossing - gates_cross
      if index = 0
        let first_delay = crossing - gates_cross
      end
      let last_delay = crossing - gates_cross
      let sum_open = sum_open + opening - gates_cross
      let sum_depth = sum_depth + rest - bottom
      let sum_floor = sum_floor + bottom_at - gates_cross
      let sum_width = sum_width + dip_end - dip_start
      let sum_delay = sum_delay + gates_cross - source_edge
      let index = index + 1
    end

    * net differential charge from a window's end to the next window's opening, by run length
    let index = 0
    while index < count - 1
      let cell = index + 1
      let run = floor((edges[cell] - edges[index])/period + 0.5)
      if run < 8
        if end_edge[index] > 0
          let from_time = end_edge[index]
          let to_time = open_edge[cell]
          meas tran after integ pair_difference from=$&from_time to=$&to_time > /dev/null
          let cell = 7*slot + run - 1
          let charge[cell] = charge[cell] + after
          let charge_count[cell] = charge_count[cell] + 1
        end
      end
      let index = index + 1
    end

    let drift[slot] = last_delay - first_delay
    let output[slot] = mean_current
    let pd_mean[slot] = mean_sampled
    let lock[slot] = sum_lock/count
    let open_at[slot] = sum_open/count
    let closed_count[slot] = closed
    let end_at[slot] = sum_end
    let span_at[slot] = sum_span
    let centre_at[slot] = sum_centre
    let depth[slot] = sum_depth/count
    let floor_at[slot] = sum_floor/count
    let width[slot] = sum_width/count
    let delay[slot] = sum_delay/count
    let pass = pass + 1
  end
  let point = point + 1
end

* slope of the mean output against the measured delay, positive at the stable point; the
* data move the ring's phase, so the measured delays are used, not the set ones. Each run's
* lock point is corrected to zero output through it, and the two runs are averaged
let pass = 0
while pass < 2
  let slot = 2*pass
  let step = lock[slot+1] - lock[slot]
  let result_step[pass] = step*1e12
  let stable = 0
  if step < 0.5e-12
    echo the two clock delays moved the measured delay by less than 0.5 ps
  else
    let slope = (output[slot+1]-output[slot])/step
    if slope > 0
      let stable = 1
    else
      echo no stable lock point between the two clock delays
    end
  end
  if stable = 0
    * the lane reads density 0.5 alone; without density 0.25 no lock_error_ps is printed,
    * which fails the lock point row
    if pass = 0
      quit 1
    end
    let measured_d25 = 0
    break
  end
  let corrected = (lock[slot] - output[slot]/slope + lock[slot+1] - output[slot+1]/slope)/2
  let result_error[pass] = (corrected - 25e-12)*1e12
  let result_kpd[pass] = (pd_mean[slot+1]-pd_mean[slot])/step*period
  let result_vs[pass] = pd_mean[slot] - (pd_mean[slot+1]-pd_mean[slot])*output[slot]/(output[slot+1]-output[slot])
  let pass = pass + 1
end

let lock_error_d50_ps = result_error[0]
let kpd_d50_v_per_ui = result_kpd[0]
let sampled_at_lock_d50_mv = result_vs[0]*1e3
let lock_error_d25_ps = result_error[1]
let lock_error_ps = result_error[0]
if abs(result_error[1]) > abs(result_error[0])
  let lock_error_ps = result_error[1]
end
let kpd_d25_v_per_ui = result_kpd[1]
let sampled_at_lock_d25_mv = result_vs[1]*1e3
let delay_step_d50_ps = result_step[0]
let delay_step_d25_ps = result_step[1]
let pulse_width_d50_ps = (width[0] + width[1])/2*1e12
let pulse_width_d25_ps = (width[2] + width[3])/2*1e12
let pulse_ui = pulse_width_d50_ps/ring_period_ps
if abs(pulse_width_d25_ps/ring_period_ps - 0.5) > abs(pulse_ui - 0.5)
  let pulse_ui = pulse_width_d25_ps/ring_period_ps
end
let d_pd_ps = mean(delay)*1e12
let window_open_d50_ps = (open_at[0] + open_at[1])/2*1e12
let window_open_d25_ps = (open_at[2] + open_at[3])/2*1e12
let closed_d50 = closed_count[0] + closed_count[1]
let closed_d25 = closed_count[2] + closed_count[3]
let windows_unclosed_d50 = 2*length(edges50) - closed_d50
let windows_unclosed_d25 = 2*length(edges25) - closed_d25
if closed_d50 > 0
  let window_end_d50_ps = (end_at[0] + end_at[1])/closed_d50*1e12
  let window_ui_d50 = (span_at[0] + span_at[1])/closed_d50/period
  let window_centre_d50_ps = (centre_at[0] + centre_at[1])/closed_d50*1e12
end
if closed_d25 > 0
  let window_end_d25_ps = (end_at[2] + end_at[3])/closed_d25*1e12
  let window_ui_d25 = (span_at[2] + span_at[3])/closed_d25/period
  let window_centre_d25_ps = (centre_at[2] + centre_at[3])/closed_d25*1e12
end
let flip_depth_v = mean(depth)
let tail_floor_v = least_floor
let tail_min_d50_ps = (floor_at[0] + floor_at[1])/2*1e12
let tail_min_d25_ps = (floor_at[2] + floor_at[3])/2*1e12
let nonoverlap_min_ps = least_overlap*1e12
let reverse_current_ua = most_reverse*1e6
let drift_d50_ps = (drift[0] + drift[1])/2*1e12
let drift_d25_ps = (drift[2] + drift[3])/2*1e12
let conv_p_offset_d50_mv = (conv_p_offset[0] + conv_p_offset[1])/2*1e3
let conv_n_offset_d50_mv = (conv_n_offset[0] + conv_n_offset[1])/2*1e3
let conv_p_offset_d25_mv = (conv_p_offset[2] + conv_p_offset[3])/2*1e3
let conv_n_offset_d25_mv = (conv_n_offset[2] + conv_n_offset[3])/2*1e3
let conv_p_centre_d50_mv = (conv_p_centre[0] + conv_p_centre[1])/2*1e3
let conv_n_centre_d50_mv = (conv_n_centre[0] + conv_n_centre[1])/2*1e3
let conv_p_centre_d25_mv = (conv_p_centre[2] + conv_p_centre[3])/2*1e3
let conv_n_centre_d25_mv = (conv_n_centre[2] + conv_n_centre[3])/2*1e3

* charge after the window by run length, both runs and densities pooled; a length that no
* closed window holds is left out
let run = 0
let charge_run_fc = vector(7)*0
let present = vector(7)*0
let charge_low = 1e3
let charge_high = -1e3
let charge_after_max_fc = 0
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
    if abs(charge_run_fc[run]) > charge_after_max_fc
      let charge_after_max_fc = abs(charge_run_fc[run])
    end
    let present[run] = 1
    let lengths = lengths + 1
  end
  let run = run + 1
end
let charge_after_spread_fc = charge_high - charge_low
let cm_d50_v = (cm_low[0] + cm_high[0] + cm_low[1] + cm_high[1])/4
let cm_d25_v = (cm_low[2] + cm_high[2] + cm_low[3] + cm_high[3])/4
let cm_span_mv = (vecmax(cm_high) - vecmin(cm_low))*1e3

echo "band_code = $&band_code"
echo "ring_period_ps = $&ring_period_ps"
print delay_step_d50_ps delay_step_d25_ps
print lock_error_d50_ps kpd_d50_v_per_ui sampled_at_lock_d50_mv
if measured_d25 = 1
  print lock_error_ps lock_error_d25_ps kpd_d25_v_per_ui sampled_at_lock_d25_mv
end
print pulse_ui pulse_width_d50_ps pulse_width_d25_ps d_pd_ps
print window_open_d50_ps window_open_d25_ps windows_unclosed_d50 windows_unclosed_d25
if closed_d50 > 0
  print window_end_d50_ps window_ui_d50 window_centre_d50_ps
end
if closed_d25 > 0
  print window_end_d25_ps window_ui_d25 window_centre_d25_ps
end
print flip_depth_v tail_floor_v tail_min_d50_ps tail_min_d25_ps nonoverlap_min_ps reverse_current_ua
print drift_d50_ps drift_d25_ps
print conv_p_offset_d50_mv conv_n_offset_d50_mv conv_p_offset_d25_mv conv_n_offset_d25_mv
print conv_p_centre_d50_mv conv_n_centre_d50_mv conv_p_centre_d25_mv conv_n_centre_d25_mv
print cm_d50_v cm_d25_v cm_span_mv
* a window left open has no charge after it, so a length may be missing
if lengths > 0
  print charge_after_max_fc charge_after_spread_fc
end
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
