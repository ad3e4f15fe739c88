Ring start-up and coupled mode from several starting states

.include circuits/ring.sp

* two buffer gate loads on every phase until the buffer exists
.subckt ring_load N VDD
XP1 VDD N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP2 VDD N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends ring_load

* Starting levels of the eight nodes as fractions of VREG. Core A always
* starts just after its N0 edge; core B starts 0, 90, 180 or 270 degrees
* later, or every node starts at zero with VREG ramped up in 20 ns.
.param vreg_set=0.8 ramp=0
.param s0=1 s1=1 s2=0 s3=0 s4=0 s5=0 s6=1 s7=1

* supplies and control
VDD VDD 0 {vdd}
VVREG VREG_SRC 0 pwl(0 {vreg_set*(1-ramp)} 20n {vreg_set})
RVREG VREG_SRC VREG 2
VVCTRL VCTRL_SRC 0 {vdd/2}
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

.ic v(N0)={s0*vreg_set} v(N1)={s1*vreg_set} v(N2)={s2*vreg_set} v(N3)={s3*vreg_set}
+ v(N4)={s4*vreg_set} v(N5)={s5*vreg_set} v(N6)={s6*vreg_set} v(N7)={s7*vreg_set}

.options method=trap

.control
set noaskquit
op
let vdd_now = v(vdd)
setplot const
let vdd_value = op1.vdd_now
destroy op1

* starting levels of N1 N3 N5 N7 for core B at 0, 90, 180 and 270 degrees
let b_start = vector(16)*0
let b_start[0] = 1
let b_start[3] = 1
let b_start[6] = 1
let b_start[7] = 1
let b_start[9] = 1
let b_start[10] = 1
let b_start[12] = 1
let b_start[13] = 1

let vreg_list = vector(4)*0
let vreg_list[0] = 0.5
let vreg_list[1] = 0.7
let vreg_list[2] = 0.8
let vreg_list[3] = vdd_value - 0.15
let worst_offset = 0
let wrong_mode = 0
let vreg_index = 0

while vreg_index < 4
  let vreg_value = vreg_list[vreg_index]
  let stop = 100e-9
  let step = 20e-12
  if vreg_value < 0.75
    let stop = 500e-9
    let step = 50e-12
  end
  if vreg_value < 0.6
    let step = 100e-12
  end
  let skip = stop - 20e-9
  if vreg_value < 0.75
    let skip = stop - 80e-9
  end
  let start_index = 0
  while start_index < 5
    alterparam vreg_set = $&vreg_value
    if start_index < 4
      let level1 = b_start[4*start_index]
      let level3 = b_start[4*start_index + 1]
      let level5 = b_start[4*start_index + 2]
      let level7 = b_start[4*start_index + 3]
      alterparam ramp = 0
      alterparam s0 = 1
      alterparam s2 = 0
      alterparam s4 = 0
      alterparam s6 = 1
      alterparam s1 = $&level1
      alterparam s3 = $&level3
      alterparam s5 = $&level5
      alterparam s7 = $&level7
    end
    * A 1 mV tilt on N0 stands in for the noise that starts a real ring.
    if start_index = 4
      alterparam ramp = 1
      alterparam s0 = 0.001
      alterparam s1 = 0
      alterparam s2 = 0
      alterparam s3 = 0
      alterparam s4 = 0
      alterparam s5 = 0
      alterparam s6 = 0
      alterparam s7 = 0
    end
    reset
    echo "progress = vreg $&vreg_value start $&start_index"
    tran $&step $&stop 0 $&step

    let d04 = v(n0) - v(n4)
    let d15 = v(n1) - v(n5)
    let t_a = -1
    let t_a2 = -1
    let t_b = -1
    meas tran t_a when d04=0 rise=1 from=$&skip
    meas tran t_a2 when d04=0 rise=2 from=$&skip
    meas tran swing_high max v(n0) from=$&skip to=$&stop
    meas tran swing_low min v(n0) from=$&skip to=$&stop
    let swing = swing_high - swing_low

    * a start counts only with at least 0.1 V of swing
    let phase_b = -1
    if swing > 0.1
      if t_a > 0
        if t_a2 > t_a
          meas tran t_b when d15=0 rise=1 from=$&t_a
          let phase_b = 360*(t_b - t_a)/(t_a2 - t_a)
        end
      end
    end
    echo "vreg = $&vreg_value"
    echo "start = $&start_index"
    echo "phase_n1_deg = $&phase_b"
    echo "swing_v = $&swing"
    setplot const
    let phase_now = tran1.phase_b
    destroy tran1
    if phase_now < 0
      let wrong_mode = wrong_mode + 1
    else
      if abs(phase_now - 45) > worst_offset
        let worst_offset = abs(phase_now - 45)
      end
      if abs(phase_now - 45) > 5
        let wrong_mode = wrong_mode + 1
      end
    end
    let start_index = start_index + 1
  end
  let vreg_index = vreg_index + 1
end
echo "worst_mode_error_deg = $&worst_offset"
echo "starts_not_at_45_deg = $&wrong_mode"
echo "done = 1"
.endc
.end
