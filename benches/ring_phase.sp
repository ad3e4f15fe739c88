Ring at 600 MHz, phase spacing, supply current and VCTRL charge

.include circuits/ring.sp

* two buffer gate loads on every phase until the buffer exists
.subckt ring_load N VDD
XP1 VDD N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP2 VDD N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends ring_load

.param vreg_set=0.8 vctrl_set={vdd/2} step_time=1

* supplies, control and a 10 mV control step with a 30 ps edge
VDD VDD 0 {vdd}
VVREG VREG_SRC 0 {vreg_set}
RVREG VREG_SRC VREG 2
VVCTRL VCTRL_SRC 0 {vctrl_set}
VSTEP VCTRL_STEP VCTRL_SRC pulse(0 0.01 {step_time} 30p 30p 1 2)
RVCTRL VCTRL_STEP VCTRL 100

XRING VREG 0 VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring
XLOAD0 N0 VDD ring_load
XLOAD1 N1 VDD ring_load
XLOAD2 N2 VDD ring_load
XLOAD3 N3 VDD ring_load
XLOAD4 N4 VDD ring_load
XLOAD5 N5 VDD ring_load
XLOAD6 N6 VDD ring_load
XLOAD7 N7 VDD ring_load

* Start core A in quadrature and core B in phase with it, the nodes held apart
* at 0.54 and 0.085 of VREG. From the rails the operating point of the
* extracted ring does not converge.
.ic v(N0)={0.54*vreg_set} v(N4)={0.085*vreg_set} v(N2)={0.085*vreg_set} v(N6)={0.54*vreg_set} v(N1)={0.54*vreg_set} v(N5)={0.085*vreg_set} v(N3)={0.085*vreg_set} v(N7)={0.54*vreg_set}

.options method=trap klu

.control
set noaskquit
let target = 600e6
let vreg_a = 0.75
let vreg_b = 0.85
let freq_a = 0
let freq_b = 0
let run_count = 0

* find the VREG for 600 MHz at mid-window, at most eight runs
while run_count < 8
  let vreg_try = vreg_a
  if run_count = 1
    let vreg_try = vreg_b
  end
  if run_count > 1
    * Interpolate on log frequency, which is close to linear in VREG.
    let slope = (ln(freq_b) - ln(freq_a))/(vreg_b - vreg_a)
    let vreg_try = vreg_b + (ln(target) - ln(freq_b))/slope
  end
  alterparam vreg_set = $&vreg_try
  reset
  echo "progress = search run $&run_count at vreg $&vreg_try"
  tran 30p 40n 0 30p
  let t_first = -1
  let t_last = -1
  let d04 = v(n0) - v(n4)
  meas tran t_first when d04=0 rise=1 from=20n
  meas tran t_last when d04=0 rise=5 from=20n
  let freq_now = 0
  if t_first > 0
    if t_last > t_first
      let freq_now = 4/(t_last - t_first)
    end
  end
  setplot const
  let freq_now = tran1.freq_now
  destroy tran1
  if freq_now = 0
    echo "error = no oscillation at vreg $&vreg_try"
    quit 1
  end

  * keep the last two points for the next interpolation
  if run_count = 0
    let freq_a = freq_now
  end
  if run_count = 1
    let freq_b = freq_now
  end
  if run_count > 1
    let freq_a = freq_b
    let vreg_a = vreg_b
    let freq_b = freq_now
    let vreg_b = vreg_try
    if abs(freq_now/target - 1) < 0.002
      let run_count = 99
    end
  end
  let run_count = run_count + 1
end
let vreg_600 = vreg_b
let freq_found = freq_b/1e6
echo "vreg_600mhz_v = $&vreg_600"
echo "freq_at_vreg_600_mhz = $&freq_found"

* VREG sensitivity from two runs 10 mV either side
let side = 0
let freq_side = vector(2)*0
while side < 2
  let vreg_try = vreg_600 - 0.01 + 0.02*side
  alterparam vreg_set = $&vreg_try
  reset
  echo "progress = sensitivity run at vreg $&vreg_try"
  tran 30p 40n 0 30p
  let t_first = -1
  let t_last = -1
  let d04 = v(n0) - v(n4)
  meas tran t_first when d04=0 rise=1 from=20n
  meas tran t_last when d04=0 rise=5 from=20n
  let freq_now = 4/(t_last - t_first)
  if t_first < 0
    let freq_now = 0
  end
  setplot const
  let freq_side[side] = tran1.freq_now
  destroy tran1
  let side = side + 1
end
let dfdv_per_f = (freq_side[1] - freq_side[0])/0.02/target
echo "dfdvreg_per_f = $&dfdv_per_f"

* Fine run at 200 steps a cycle. The control step lands at 36 ns, well
* after the spacing window, so one run serves both.
alterparam vreg_set = $&vreg_600
alterparam step_time = 36n
reset
echo "progress = fine run at vreg $&vreg_600"
tran 8.33p 46n 0 8.33p

* CPU time of the 46 ns fine run, for the cost of a simulated microsecond
rusage time

* eight edges, rising and falling crossings of the four pairs
let d04 = v(n0) - v(n4)
let d15 = v(n1) - v(n5)
let d26 = v(n2) - v(n6)
let d37 = v(n3) - v(n7)
let t_ref = -1
let t_end = -1
meas tran t_ref when d04=0 rise=1 from=20n
meas tran t_end when d04=0 rise=5 from=20n
let period = (t_end - t_ref)/4
let window = t_ref - period/16
let t_edge = vector(8)*0
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let e7 = -1
meas tran e1 when d15=0 rise=1 from=$&window
meas tran e2 when d26=0 rise=1 from=$&window
meas tran e3 when d37=0 rise=1 from=$&window
meas tran e4 when d04=0 fall=1 from=$&window
meas tran e5 when d15=0 fall=1 from=$&window
meas tran e6 when d26=0 fall=1 from=$&window
meas tran e7 when d37=0 fall=1 from=$&window
let t_edge[0] = t_ref
let t_edge[1] = e1
let t_edge[2] = e2
let t_edge[3] = e3
let t_edge[4] = e4
let t_edge[5] = e5
let t_edge[6] = e6
let t_edge[7] = e7
let spacing_error = (t_edge - t_ref) - vector(8)*period/8
let worst_ps = 1e12*maximum(abs(spacing_error))
let edge_ps = 1e12*(t_edge - t_ref)
let fine_freq_mhz = 1e-6/period
echo "fine_freq_mhz = $&fine_freq_mhz"
let edge_now = edge_ps[1]
echo "edge_1_ps = $&edge_now"
let edge_now = edge_ps[2]
echo "edge_2_ps = $&edge_now"
let edge_now = edge_ps[3]
echo "edge_3_ps = $&edge_now"
let edge_now = edge_ps[4]
echo "edge_4_ps = $&edge_now"
let edge_now = edge_ps[5]
echo "edge_5_ps = $&edge_now"
let edge_now = edge_ps[6]
echo "edge_6_ps = $&edge_now"
let edge_now = edge_ps[7]
echo "edge_7_ps = $&edge_now"
echo "spacing_error_ps = $&worst_ps"

* supply current and node levels
meas tran i_vreg avg i(VVREG) from=20n to=35n
meas tran node_high max v(n0) from=20n to=35n
meas tran node_low min v(n0) from=20n to=35n
meas tran node_mean avg v(n0) from=$&t_ref to=$&t_end
let i_vreg_ma = -1000*i_vreg
let p_vreg_mw = i_vreg_ma*vreg_600
echo "i_vreg_ma = $&i_vreg_ma"
echo "p_vreg_mw = $&p_vreg_mw"
echo "node_high_v = $&node_high"
echo "node_low_v = $&node_low"
echo "node_mean_v = $&node_mean"

* VCTRL charge over four periods after the step, less four periods before
let step_from = 36n - period/2
let step_to = step_from + 4*period
let base_from = step_from - 4*period
meas tran q_after integ i(VSTEP) from=$&step_from to=$&step_to
meas tran q_before integ i(VSTEP) from=$&base_from to=$&step_from
let cin_ff = -1e15*(q_after - q_before)/0.01
echo "vctrl_cin_ff = $&cin_ff"
echo "done = 1"
.endc
.end
