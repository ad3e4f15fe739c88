Ring tuning curves with buffer loads

.include circuits/ring.sp

* two buffer gate loads on every phase until the buffer exists
.subckt ring_load N VDD
XP1 VDD N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP2 VDD N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends ring_load

* supplies and control
VDD VDD 0 {vdd}
VVREG VREG_SRC 0 0.8
RVREG VREG_SRC VREG 2
VVCTRL VCTRL_SRC 0 0.6
RVCTRL VCTRL_SRC VCTRL 100

XRING VREG 0 VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring
XLOAD0 N0 VDD ring_load
XLOAD1 N1 VDD ring_load
XLOAD2 N2 VDD ring_load
XLOAD3 N3 VDD ring_load
XLOAD4 N4 VDD ring_load
XLOAD5 N5 VDD ring_load
XLOAD6 N6 VDD ring_load
XLOAD7 N7 VDD ring_load

* Start core A in quadrature and core B in phase with it. The coupler has to
* move core B to +45 degrees, which the phase lines below show.
.ic v(N0)=0.5 v(N4)=0 v(N2)=0 v(N6)=0.5 v(N1)=0.5 v(N5)=0 v(N3)=0 v(N7)=0.5

.options method=trap

.control
set noaskquit

* read the corner supply
op
let vdd_now = v(vdd)
setplot const
let vdd_value = op1.vdd_now
destroy op1
echo "vdd = $&vdd_value"

let vreg_count = 6
let ctrl_count = 7
let freq = vector(ctrl_count)*0
let vreg_index = 0

while vreg_index < vreg_count
  let vreg_value = 0.5 + (vdd_value - 0.65)*vreg_index/(vreg_count - 1)
  alter VVREG dc = $&vreg_value

  * Choose step and length by band, for about 50 steps a cycle. The lowest
  * band runs near 120 MHz and needs about fifty cycles before the coupler
  * has settled.
  let step = 20e-12
  let stop = 60e-9
  if vreg_value > 0.95
    let step = 10e-12
  end
  if vreg_value < 0.75
    let step = 30e-12
    let stop = 150e-9
  end
  if vreg_value < 0.6
    let step = 100e-12
    let stop = 400e-9
  end
  let skip = stop/2

  * sweep the window, then two points around mid-window for the gain
  let ctrl_index = 0
  let monotonic = 1
  let oscillating = 1
  while ctrl_index < ctrl_count + 2
    if ctrl_index < ctrl_count
      let vctrl_value = 0.3 + (vdd_value - 0.6)*ctrl_index/(ctrl_count - 1)
    end
    if ctrl_index = ctrl_count
      let vctrl_value = vdd_value/2 - 0.05
    end
    if ctrl_index = ctrl_count + 1
      let vctrl_value = vdd_value/2 + 0.05
    end
    alter VVCTRL dc = $&vctrl_value
    echo "progress = vreg $&vreg_value vctrl $&vctrl_value"
    tran $&step $&stop 0 $&step

    * clear the measures first, a failed one keeps its old value
    let t_first = -1
    let t_last = -1
    let t_b = -1
    let t_a2 = -1
    let d04 = v(n0) - v(n4)
    let d15 = v(n1) - v(n5)
    let d26 = v(n2) - v(n6)
    meas tran t_first when d04=0 rise=1 from=$&skip
    meas tran t_last when d04=0 rise=5 from=$&skip
    let period = (t_last - t_first)/4
    let f_now = 0
    let phase_b = 0
    let phase_a2 = 0
    if t_first > 0
      if t_last > t_first
        let f_now = 1/period
        meas tran t_b when d15=0 rise=1 from=$&t_last
        meas tran t_a2 when d26=0 rise=1 from=$&t_last
        let phase_b = 360*(t_b - t_last)/period
        let phase_a2 = 360*(t_a2 - t_last)/period
      end
    end
    meas tran i_vreg avg i(VVREG) from=$&skip to=$&stop
    meas tran node_high max v(n0) from=$&skip to=$&stop
    meas tran node_low min v(n0) from=$&skip to=$&stop
    let i_vreg_ma = -1000*i_vreg
    let f_mhz = f_now/1e6

    * report this point
    echo "vreg = $&vreg_value"
    echo "vctrl = $&vctrl_value"
    echo "freq_mhz = $&f_mhz"
    echo "phase_n1_deg = $&phase_b"
    echo "phase_n2_deg = $&phase_a2"
    echo "i_vreg_ma = $&i_vreg_ma"
    echo "node_high_v = $&node_high"
    echo "node_low_v = $&node_low"

    * Move the results to the constants plot before the transient is dropped.
    setplot const
    let f_now = tran1.f_now
    destroy tran1
    if f_now = 0
      let oscillating = 0
    end

    * keep the window points and the mid-window pair
    if ctrl_index < ctrl_count
      let freq[ctrl_index] = f_now
      if ctrl_index > 0
        if f_now >= freq[ctrl_index - 1]
          let monotonic = 0
        end
      end
    end
    if ctrl_index = ctrl_count
      let f_below = f_now
    end
    if ctrl_index = ctrl_count + 1
      let f_above = f_now
    end
    let ctrl_index = ctrl_index + 1
  end

  * band summary
  let f_top = freq[0]
  let f_bottom = freq[ctrl_count - 1]
  let f_mid = freq[(ctrl_count - 1)/2]
  let width_pct = 0
  let kvco_per_f = 0
  if oscillating = 1
    let width_pct = 200*(f_top - f_bottom)/(f_top + f_bottom)
    let kvco_per_f = 10*(f_above - f_below)/f_mid
  end
  let f_top_mhz = f_top/1e6
  let f_bottom_mhz = f_bottom/1e6
  echo "band_vreg = $&vreg_value"
  echo "band_oscillating = $&oscillating"
  echo "band_top_mhz = $&f_top_mhz"
  echo "band_bottom_mhz = $&f_bottom_mhz"
  echo "band_width_pct = $&width_pct"
  echo "band_monotonic = $&monotonic"
  echo "kvco_per_f_mid = $&kvco_per_f"
  let vreg_index = vreg_index + 1
end
echo "done = 1"
.endc
.end
