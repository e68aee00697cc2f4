detector bench: lock point of the charge-sampling phase detector
.param clkd=50p

* supplies and bias
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vpd power_down 0 0
xbias iref power_down vbn vcc vdd 0 bias

* data at the CTLE output level, PRBS7 (density 0.5) up to 9.4 ns, a mid-bit where both patterns
* agree, then PRBS7 with every bit doubled (density 0.25)
Vp50 pattern50 0 pwl(0.0p 0.0 12.5p 1 37.5p 1 62.5p -1 637.5p -1 662.5p 1 737.5p 1 762.5p -1 1237.5p -1 1262.5p 1 1437.5p 1 1462.5p -1 1837.5p -1 1862.5p 1 1937.5p 1 1962.5p -1 2037.5p -1 2062.5p 1 2137.5p 1 2162.5p -1 2437.5p -1 2462.5p 1 2837.5p 1 2862.5p -1 3037.5p -1 3062.5p 1 3137.5p 1 3162.5p -1 3437.5p -1 3462.5p 1 3537.5p 1 3562.5p -1 3637.5p -1 3662.5p 1 3837.5p 1 3862.5p -1 4037.5p -1 4062.5p 1 4337.5p 1 4362.5p -1 4437.5p -1 4462.5p 1 4537.5p 1 4562.5p -1 4637.5p -1 4662.5p 1 4737.5p 1 4762.5p -1 4937.5p -1 4962.5p 1 5437.5p 1 5462.5p -1 5537.5p -1 5562.5p 1 5637.5p 1 5662.5p -1 6037.5p -1 6062.5p 1 6337.5p 1 6362.5p -1 6637.5p -1 6662.5p 1 6737.5p 1 6762.5p -1 6937.5p -1 6962.5p 1 7037.5p 1 7062.5p -1 7237.5p -1 7262.5p 1 7437.5p 1 7462.5p -1 7537.5p -1 7562.5p 1 7737.5p 1 7762.5p -1 7837.5p -1 7862.5p 1 7937.5p 1 7962.5p -1 8037.5p -1 8062.5p 1 8237.5p 1 8262.5p -1 8337.5p -1 8362.5p 1 8737.5p 1 8762.5p -1 8837.5p -1 8862.5p 1 9037.5p 1 9062.5p -1 9337.5p -1 9362.5p 1 9537.5p 1 9562.5p -1 9637.5p -1 9662.5p 1 9737.5p 1 9762.5p -1 9937.5p -1 9962.5p 1 10037.5p 1 10062.5p -1 10137.5p -1 10162.5p 1 10437.5p 1 10462.5p -1 10537.5p -1 10562.5p 1 10837.5p 1 10862.5p -1 11037.5p -1 11062.5p 1 11237.5p 1 11262.5p -1 11437.5p -1 11462.5p 1 11537.5p 1 11562.5p -1 11637.5p -1 11662.5p 1 11737.5p 1 11762.5p -1 11837.5p -1 11862.5p 1 11937.5p 1 11962.5p -1 12037.5p -1 12062.5p 1 12712.5p 1) r=12.5p
Vp25 pattern25 0 pwl(0.0p 0.0 12.5p 1 137.5p 1 162.5p -1 1337.5p -1 1362.5p 1 1537.5p 1 1562.5p -1 2537.5p -1 2562.5p 1 2937.5p 1 2962.5p -1 3737.5p -1 3762.5p 1 3937.5p 1 3962.5p -1 4137.5p -1 4162.5p 1 4337.5p 1 4362.5p -1 4937.5p -1 4962.5p 1 5737.5p 1 5762.5p -1 6137.5p -1 6162.5p 1 6337.5p 1 6362.5p -1 6937.5p -1 6962.5p 1 7137.5p 1 7162.5p -1 7337.5p -1 7362.5p 1 7737.5p 1 7762.5p -1 8137.5p -1 8162.5p 1 8737.5p 1 8762.5p -1 8937.5p -1 8962.5p 1 9137.5p 1 9162.5p -1 9337.5p -1 9362.5p 1 9537.5p 1 9562.5p -1 9937.5p -1 9962.5p 1 10937.5p 1 10962.5p -1 11137.5p -1 11162.5p 1 11337.5p 1 11362.5p -1 12137.5p -1 12162.5p 1 12737.5p 1 12762.5p -1 13337.5p -1 13362.5p 1 13537.5p 1 13562.5p -1 13937.5p -1 13962.5p 1 14137.5p 1 14162.5p -1 14537.5p -1 14562.5p 1 14937.5p 1 14962.5p -1 15137.5p -1 15162.5p 1 15537.5p 1 15562.5p -1 15737.5p -1 15762.5p 1 15937.5p 1 15962.5p -1 16137.5p -1 16162.5p 1 16537.5p 1 16562.5p -1 16737.5p -1 16762.5p 1 17537.5p 1 17562.5p -1 17737.5p -1 17762.5p 1 18137.5p 1 18162.5p -1 18737.5p -1 18762.5p 1 19137.5p 1 19162.5p -1 19337.5p -1 19362.5p 1 19537.5p 1 19562.5p -1 19937.5p -1 19962.5p 1 20137.5p 1 20162.5p -1 20337.5p -1 20362.5p 1 20937.5p 1 20962.5p -1 21137.5p -1 21162.5p 1 21737.5p 1 21762.5p -1 22137.5p -1 22162.5p 1 22537.5p 1 22562.5p -1 22937.5p -1 22962.5p 1 23137.5p 1 23162.5p -1 23337.5p -1 23362.5p 1 23537.5p 1 23562.5p -1 23737.5p -1 23762.5p 1 23937.5p 1 23962.5p -1 24137.5p -1 24162.5p 1 25412.5p 1) r=12.5p
Vdensity density 0 pwl(0 1 9.4n 1 9.401n 0)
Bdp data_source_p 0 V={vcc}-0.15+0.15*(v(density)*v(pattern50)+(1-v(density))*v(pattern25))
Bdn data_source_n 0 V={vcc}-0.15-0.15*(v(density)*v(pattern50)+(1-v(density))*v(pattern25))
Rdp data_source_p data_p 50
Rdn data_source_n data_n 50

* 10 GHz I phase, rising zero crossing clkd after each data bit boundary
Vclk clock_shape 0 pwl(0 0 12.50p 1 37.50p 1 62.50p -1 87.50p -1 100.00p 0) td={50p+clkd} r=0
Bcp clock_source_p 0 V={vcc}-0.15+0.15*v(clock_shape)
Bcn clock_source_n 0 V={vcc}-0.15-0.15*v(clock_shape)
Rcp clock_source_p clk_p 50
Rcn clock_source_n clk_n 50

* detector path
xconv data_p data_n conv_p conv_n vbn vcc vdd 0 pd_converter
Cw_conv_p conv_p 0 5f
Cw_conv_n conv_n 0 5f
xshift clk_p clk_n lo_p lo_n vbn vcc vdd 0 vco_level_shift
Cw_lo_p lo_p 0 5f
Cw_lo_n lo_n 0 5f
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
save v(lo_p) v(lo_n) v(xpd.phase_a) v(xpd.phase_b) v(xpd.tail) v(pd_p) v(pd_n) i(vam_p) i(vam_n)
* scan window, then the density 0.5 and 0.25 windows of each clock-delay run
let scan_start = 2.0e-09
let scan_stop = 3.0e-09
let start = vector(2)
let stop = vector(2)
let start[0] = 4.0e-09
let stop[0] = 9.35e-09
let start[1] = 11.4e-09
let stop[1] = 16.75e-09
let finish = 16.9e-09
* largest step 5 ps: at tt it moved the lock errors by +0.1 ps, the pulse widths by -0.4 ps
* and d_pd by +0.1 ps from a 2 ps step, at 63 % of the CPU time
compose edges50 values 4050.0e-12 4350.0e-12 4450.0e-12 4550.0e-12 4650.0e-12 4750.0e-12 4950.0e-12 5450.0e-12 5550.0e-12 5650.0e-12 6050.0e-12 6350.0e-12 6650.0e-12 6750.0e-12 6950.0e-12 7050.0e-12 7250.0e-12 7450.0e-12 7550.0e-12 7750.0e-12 7850.0e-12 7950.0e-12 8050.0e-12 8250.0e-12 8350.0e-12 8750.0e-12 8850.0e-12 9050.0e-12
compose edges25 values 12150.0e-12 12750.0e-12 13350.0e-12 13550.0e-12 13950.0e-12 14150.0e-12 14550.0e-12 14950.0e-12 15150.0e-12 15550.0e-12 15750.0e-12 15950.0e-12 16150.0e-12 16550.0e-12
* bookkeeping vectors live in the const plot, created before the first analysis
let point = 0
let pass = 0
let slot = 0
let index = 0
let count = 0
let value = 0
let guess = 0
let source_edge = 0
let late = 0
let half = 0
let lock_sum = 0
let delay_sum = 0
let width_sum = 0
let window_from = 0
let window_to = 0
let edges = edges50
let scan = vector(4)
let clock = vector(2)
let output = vector(4)
let pd_mean = vector(4)
let lock = vector(4)
let width = vector(4)
let delay = vector(4)
let result_error = vector(2)
let result_width = vector(2)
let result_kpd = vector(2)
let result_delay = vector(2)
let result_vs = vector(2)

* coarse scan a quarter period apart, taking the stable zero of its first harmonic; the
* scan reads the sampled output, which settles within 2 ns where the v/i output does not
let point = 0
while point < 4
  let value = point*25e-12
  alterparam clkd = $&value
  reset
  tran 1p $&scan_stop 0 5p
  let sampled = v(pd_p)-v(pd_n)
  meas tran mean_sampled avg sampled from=$&scan_start to=$&scan_stop > /dev/null
  let scan[point] = mean_sampled
  let point = point + 1
end
let harmonic = (scan[0]-scan[2]) + j(scan[3]-scan[1])
let guess = (-ph(harmonic)-pi/2)/(2*pi)*100e-12
while guess < 0
  let guess = guess + 100e-12
end

* two clock delays 2 ps either side, each run taking both densities
let point = 0
while point < 2
  let clock[point] = guess + (2*point - 1)*2e-12
  let value = clock[point]
  alterparam clkd = $&value
  reset
  tran 1p $&finish 0 5p
  let current = (i(vam_p)-i(vam_n))/2
  let sampled = v(pd_p)-v(pd_n)
  let gate = v(xpd.phase_a)-v(xpd.phase_b)
  let phase = v(lo_p)-v(lo_n)
  let pass = 0
  while pass < 2
    if pass = 0
      let edges = edges50
    else
      let edges = edges25
    end
    let count = length(edges)
    let window_from = start[pass]
    let window_to = stop[pass]
    meas tran mean_current avg current from=$&window_from to=$&window_to > /dev/null
    meas tran mean_sampled avg sampled from=$&window_from to=$&window_to > /dev/null

    * delay from data edge at the switch gates to the next rising I crossing
    let index = 0
    let lock_sum = 0
    let delay_sum = 0
    let width_sum = 0
    while index < count
      let source_edge = edges[index]
      meas tran gate_edge when gate=0 td=$&source_edge cross=1 > /dev/null
      meas tran crossing when phase=0 td=$&gate_edge rise=1 > /dev/null
      meas tran rest find v(xpd.tail) at=$&gate_edge > /dev/null
      let late = gate_edge + 60e-12
      meas tran bottom min v(xpd.tail) from=$&gate_edge to=$&late > /dev/null
      let half = (rest + bottom)/2
      meas tran dip_start when v(xpd.tail)=$&half td=$&gate_edge fall=1 > /dev/null
      meas tran dip_end when v(xpd.tail)=$&half td=$&dip_start rise=1 > /dev/null
      let lock_sum = lock_sum + crossing - gate_edge
      let delay_sum = delay_sum + gate_edge - source_edge
      let width_sum = width_sum + dip_end - dip_start
      let index = index + 1
    end
    let slot = 2*pass + point
    let output[slot] = mean_current
    let pd_mean[slot] = mean_sampled
    let lock[slot] = lock_sum/count
    let width[slot] = width_sum/count
    let delay[slot] = delay_sum/count
    let pass = pass + 1
  end
  let point = point + 1
end

* slope of the mean output against clock delay, positive at the stable point; each run's
* lock point is corrected to zero output through it, and the two runs are averaged
let pass = 0
while pass < 2
  let slot = 2*pass
  let slope = (output[slot+1]-output[slot])/(clock[1]-clock[0])
  if slope <= 0
    echo no stable lock point between the two clock delays
    quit 1
  end
  let corrected = (lock[slot] - output[slot]/slope + lock[slot+1] - output[slot+1]/slope)/2
  let result_error[pass] = (corrected - 25e-12)*1e12
  let result_width[pass] = (width[slot] + width[slot+1])/2*1e12
  let result_delay[pass] = (delay[slot] + delay[slot+1])/2*1e12
  let result_kpd[pass] = (pd_mean[slot+1]-pd_mean[slot])/(clock[1]-clock[0])*100e-12
  let result_vs[pass] = pd_mean[slot] - (pd_mean[slot+1]-pd_mean[slot])*output[slot]/(output[slot+1]-output[slot])
  let pass = pass + 1
end

let lock_error_d50_ps = result_error[0]
let lock_error_d25_ps = result_error[1]
let lock_error_ps = result_error[0]
if abs(result_error[1]) > abs(result_error[0])
  let lock_error_ps = result_error[1]
end
let pulse_width_d50_ps = result_width[0]
let pulse_width_d25_ps = result_width[1]
let pulse_ui = result_width[0]/100
if abs(result_width[1]/100-0.5) > abs(pulse_ui-0.5)
  let pulse_ui = result_width[1]/100
end
let d_pd_ps = (result_delay[0]+result_delay[1])/2
let kpd_d50_v_per_ui = result_kpd[0]
let kpd_d25_v_per_ui = result_kpd[1]
let sampled_at_lock_d50_mv = result_vs[0]*1e3
let sampled_at_lock_d25_mv = result_vs[1]*1e3
print lock_error_ps lock_error_d50_ps lock_error_d25_ps pulse_ui pulse_width_d50_ps pulse_width_d25_ps
print d_pd_ps kpd_d50_v_per_ui kpd_d25_v_per_ui sampled_at_lock_d50_mv sampled_at_lock_d25_mv
quit 0
.endc
.end
