latch offset trim through the mux and decision flip-flop

.include spice/dfe.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref 0 vbn vcc vdd 0 bias

* retiming clock from a cml driver, 50 ohm a side
Vcm cm 0 {vcc-0.15}
Vckp ckd_p cm pulse(-0.15 0.15 0 20p 20p 30p 100p)
Vckn cm ckd_n pulse(-0.15 0.15 0 20p 20p 30p 100p)
Rck1 ckd_p clk_p 50
Rck2 ckd_n clk_n 50

* zero differential input from a source at the ctle output impedance
Vinp dd_p cm dc 0
Vinn cm dd_n dc 0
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

Xdfe d_p d_n clk_p clk_n ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 0 0 0 0 0 0
+ cal_a cal_b q_p q_n vbn vcc vdd 0 dfe

* next stage on the decision
Xload q_p q_n clk_p clk_n l_p l_n vbn vcc 0 decision_ff

.control
op
let vddval = v(vdd)
set vdd_level = "$&vddval"
setplot const
destroy all
let trials = 0

foreach latch a b
  alter vcala dc = 0
  alter vcalb dc = 0
  alter vcal{$latch} dc = $vdd_level

  * successive approximation on the sign of the decision at zero input; each trial has its
  * own operating point, so that the devices' self-heating is settled for its codes (a single
  * transient through all trials left the decisions following the 4.9 ns thermal time
  * constant). Largest step 2 ps: at tt it gave the same codes and residuals as 1 ps.
  alter vinp dc = 0
  alter vinn dc = 0
  alter vt{$latch}5 dc = 0
  let code = 0
  foreach bit 5 4 3 2 1 0
    alter vt{$latch}{$bit} dc = $vdd_level
    tran 1p 400p 300p 2p
    let decision = mean(v(q_p) - v(q_n))
    set decision = "$&decision"
    setplot const
    destroy all
    let trials = trials + 1
    if $decision > 0
      let code = code + 2^$bit
    else
      alter vt{$latch}{$bit} dc = 0
    end
  end
  let code_{$latch} = code

  * residual offset by bisection of the input step
  let low = -0.016
  let high = 0.016
  repeat 7
    let mid = (low + high)/2
    let half = mid/2
    alter vinp dc = $&half
    alter vinn dc = $&half
    tran 1p 400p 300p 2p
    let decision = mean(v(q_p) - v(q_n))
    set decision = "$&decision"
    setplot const
    destroy all
    let trials = trials + 1
    if $decision > 0
      let high = mid
    else
      let low = mid
    end
  end
  let residual_{$latch} = (low + high)/2
  alter vinp dc = 0
  alter vinn dc = 0
end

let residual_a_mv = 1000*residual_a
let residual_b_mv = 1000*residual_b
let residual_offset_mv = max(abs(residual_a_mv), abs(residual_b_mv))
print code_a code_b residual_a_mv residual_b_mv trials
print residual_offset_mv
.endc
.end
