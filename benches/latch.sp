latch offset trim through the mux and decision flip-flop

.include spice/dfe.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref 0 vbn vcc vdd 0 bias

* retiming clock from a cml driver, 50 ohm a side: 10 GHz while the slice warms, then
* a 240 ps trial pattern repeated (80 ps track, 60 ps hold, 40 ps track, 60 ps hold)
Vcm cm 0 {vcc-0.15}
Vckp ckd_p cm pwl(0p -0.15 20p 0.15 50p 0.15 70p -0.15 100p -0.15 120p 0.15 150p 0.15 170p -0.15 200p -0.15
+ 220p 0.15 250p 0.15 270p -0.15 300p -0.15 320p 0.15 350p 0.15 360p 0 370p -0.15 430p -0.15 450p
+ 0.15 490p 0.15 510p -0.15 530p -0.15 550p 0.15 590p 0.15 600p 0) r=360p
Vckn cm ckd_n pwl(0p -0.15 20p 0.15 50p 0.15 70p -0.15 100p -0.15 120p 0.15 150p 0.15 170p -0.15 200p -0.15
+ 220p 0.15 250p 0.15 270p -0.15 300p -0.15 320p 0.15 350p 0.15 360p 0 370p -0.15 430p -0.15 450p
+ 0.15 490p 0.15 510p -0.15 530p -0.15 550p 0.15 590p 0.15 600p 0) r=360p
Rck1 ckd_p clk_p 50
Rck2 ckd_n clk_n 50

* input from a source at the ctle output impedance: alternating bits while the slice
* warms, then the level that the control block sets for each trial
Vwarmp dd_p warm_p pwl(0 0 40p 0 45p -0.05 140p -0.05 145p 0.05 240p 0.05 245p -0.05 340p -0.05 345p 0)
Vwarmn warm_n dd_n pwl(0 0 40p 0 45p -0.05 140p -0.05 145p 0.05 240p 0.05 245p -0.05 340p -0.05 345p 0)
Vinp warm_p cm dc 0
Vinn cm warm_n dc 0
Rd1 dd_p d_p 150
Rd2 dd_n d_n 150

Vta0 ta0 0 0
Vta1 ta1 0 0
Vta2 ta2 0 0
Vta3 ta3 0 0
Vta4 ta4 0 0
Vta5 ta5 0 0
Vtb0 tb0 0 0
Vtb1 tb1 0 0
Vtb2 tb2 0 0
Vtb3 tb3 0 0
Vtb4 tb4 0 0
Vtb5 tb5 0 0
Vcala cal_a 0 0
Vcalb cal_b 0 0

Xdfe d_p d_n clk_p clk_n ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 0 0 0 0 0 0 0
+ cal_a cal_b q_p q_n vbn vcc vdd 0 dfe

* next stage on the decision
Xload q_p q_n clk_p clk_n l_p l_n vbn vcc 0 decision_ff

* gshunt: the operating point at slow fails every method under klu without it
.options klu gshunt=1e-12

.control
let start = 360e-12
let period = 240e-12
let sense = 130e-12
let read = 230e-12
let kick = 0.1
let delta = 1e-3
let forced_side = 0
let wrong = 0
let vdd_level = @vdd[dc]
let trials = 0
let misses = 0
let step = 0
let level = 0
let latch_out = 0
let side = 0
let next = 0
let decision = 0
let forced = 0
let code = 0
let low = 0
let high = 0
let stop_time = 0
let read_from = 0
let half = 0
let code_a = 0
let code_b = 0
let residual_a = 0
let residual_b = 0
save v(q_p) v(q_n) v(xdfe.la_p) v(xdfe.la_n) v(xdfe.lb_p) v(xdfe.lb_n)

foreach latch a b
  reset
  alter vcala dc = 0
  alter vcalb dc = 0
  foreach bit 0 1 2 3 4 5
    alter vt{$latch}{$bit} dc = 0
  end
  alter vinp dc = 0
  alter vinn dc = 0
  let code = 0
  let low = -0.016
  let high = 0.016
  let step = 0

  * calibration mode and codes are set 10 ps into the run, because the operating point
  * with cal_a or cal_b high fails to converge at fast
  let stop_time = 10e-12
  delete all
  stop when time > $&stop_time
  tran 1p 5n 0 2p
  alter vcal{$latch} dc = $&vdd_level

  * trim bits from the top at zero input, five bisection steps of the residual, then three
  * trials 1 mV either side of it after a forced edge of the other sign; each trial is
  * stopped twice
  alter vt{$latch}5 dc = $&vdd_level
  foreach bit 5 4 3 2 1 0 -1 -1 -1 -1 -1 -2 -3 -4
    let level = (low + high)/2
    if $bit >= 0
      let level = 0
    end
    if $bit = -2
      let level = (low + high)/2 + delta
    end
    if $bit = -3
      let level = (low + high)/2 - delta
    end
    if $bit = -4
      let level = (low + high)/2 + delta
    end
    let half = level/2
    alter vinp dc = $&half
    alter vinn dc = $&half
    let stop_time = start + step*period + sense
    delete all
    stop when time > $&stop_time
    resume

    * the second edge of each trial takes the opposite decision, so that the hold pairs
    * heat evenly: their self-heating would otherwise favour the last decision
    let sensed = v(xdfe.l{$latch}_p) - v(xdfe.l{$latch}_n)
    meas tran latch_out find sensed at=$&stop_time > /dev/null
    let side = 1
    if latch_out < 0
      let side = -1
    end

    * the next trim code is set here, 190 ps before its decision
    if $bit >= 0
      if side > 0
        let code = code + 2^$bit
      else
        alter vt{$latch}{$bit} dc = 0
      end
      if $bit > 0
        let next = $bit - 1
        alter vt{$latch}$&next dc = $&vdd_level
      end
    end
    let forced_side = -side
    if $bit = -2
      let forced_side = 1
    end
    if $bit = -3
      let forced_side = -1
    end
    let half = (level + kick*forced_side)/2
    alter vinp dc = $&half
    alter vinn dc = $&half
    let stop_time = start + step*period + read
    delete all
    stop when time > $&stop_time
    resume

    * the flip-flop holds the trial's first decision
    let read_from = stop_time - 10e-12
    let output = v(q_p) - v(q_n)
    meas tran decision avg output from=$&read_from to=$&stop_time > /dev/null
    let sensed = v(xdfe.l{$latch}_p) - v(xdfe.l{$latch}_n)
    meas tran forced find sensed at=$&stop_time > /dev/null
    if forced*forced_side < 0
      let misses = misses + 1
    end
    if decision*side < 0
      let misses = misses + 1
    end
    let trials = trials + 1
    if $bit = -1
      if decision > 0
        let high = level
      else
        let low = level
      end
    end
    if $bit = -3
      if decision > 0
        let wrong = wrong + 1
      end
    end
    if $bit = -4
      if decision < 0
        let wrong = wrong + 1
      end
    end
    let step = step + 1
  end
  let code_{$latch} = code
  let residual_{$latch} = (low + high)/2
end

setplot const
let residual_a_mv = 1000*residual_a
let residual_b_mv = 1000*residual_b
let residual_offset_mv = max(abs(residual_a_mv), abs(residual_b_mv))
print code_a code_b residual_a_mv residual_b_mv trials misses wrong

* a latch that keeps its last decision across 1 mV has no single threshold to report
if wrong > 0
  echo error: a decision 1 mV from the residual followed the forced edge before it
  quit 1
end
print residual_offset_mv
.endc
.end
