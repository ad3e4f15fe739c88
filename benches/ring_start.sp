Ring start-up from rest on the regulator, and coupled mode from several starting states

.include circuits/regulator.sp
.include circuits/bandgap.sp
.include circuits/ring.sp
.include circuits/buffer.sp

* Starting levels of the eight nodes as fractions of VREG. Core A always
* starts just after its N0 edge; core B starts 0, 90, 180 or 270 degrees
* later, or every node starts at zero with VREG ramped up in 20 ns.
.param vreg_set=0 ramp=0 rforce=1e9 enable=1 sigma=15m modes=1
.param s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0

* Supply and regulator controls through 1 kOhm, code 31
VDD VDD 0 {vdd}
VEN en_source 0 pwl(0 0 10n 0 10.05n {vdd*enable})
REN en_source EN 1k
VCODE code_source 0 {vdd}
RCODE code_source CODE 1k
Xbandgap VDD 0 EN IREF_STRING IREF_PUMP VBG bandgap
* load the pump output near the pump diode's voltage
XRPUMP IREF_PUMP 0 0 rppd w=1u l=80u b=0
Xregulator VDD 0 EN CODE CODE CODE CODE CODE IREF_STRING VREG regulator

* Force VREG only for the starting-state cases
* rforce is 2 Ohm there and 1 GOhm for the start from rest, where the regulator drives VREG.
VVREG VREG_SRC 0 pwl(0 {vreg_set*(1-ramp)} 20n {vreg_set})
RVREG VREG_SRC VREG {rforce}

* Hold VCTRL at the preset level
VVCTRL VCTRL_SRC 0 {vdd/2}
RVCTRL VCTRL_SRC VCTRL 100

* Ring with its buffers and phase loads
XRING VREG 0 VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring
Xbuffer0 N0 N4 PH0 VDD 0 buffer
Xbuffer1 N1 N5 PH1 VDD 0 buffer
Xbuffer2 N2 N6 PH2 VDD 0 buffer
Xbuffer3 N3 N7 PH3 VDD 0 buffer
Xbuffer4 N4 N0 PH4 VDD 0 buffer
Xbuffer5 N5 N1 PH5 VDD 0 buffer
Xbuffer6 N6 N2 PH6 VDD 0 buffer
Xbuffer7 N7 N3 PH7 VDD 0 buffer
Xdivider_in divider_in PH0 VDD 0 sg13g2_inv_1
Xdummy1 dummy1 PH1 VDD 0 sg13g2_inv_1
Xdummy2 dummy2 PH2 VDD 0 sg13g2_inv_1
Xdummy3 dummy3 PH3 VDD 0 sg13g2_inv_1
Xdummy4 dummy4 PH4 VDD 0 sg13g2_inv_1
Xdummy5 dummy5 PH5 VDD 0 sg13g2_inv_1
Xdummy6 dummy6 PH6 VDD 0 sg13g2_inv_1
Xdummy7 dummy7 PH7 VDD 0 sg13g2_inv_1
Xload0 load0 PH0 VDD 0 sg13g2_buf_8
Xload1 load1 PH1 VDD 0 sg13g2_buf_8
Xload2 load2 PH2 VDD 0 sg13g2_buf_8
Xload3 load3 PH3 VDD 0 sg13g2_buf_8
Xload4 load4 PH4 VDD 0 sg13g2_buf_8
Xload5 load5 PH5 VDD 0 sg13g2_buf_8
Xload6 load6 PH6 VDD 0 sg13g2_buf_8
Xload7 load7 PH7 VDD 0 sg13g2_buf_8
XCwire0 PH0 0 cparasitic c=50f
XCwire1 PH1 0 cparasitic c=50f
XCwire2 PH2 0 cparasitic c=50f
XCwire3 PH3 0 cparasitic c=50f
XCwire4 PH4 0 cparasitic c=50f
XCwire5 PH5 0 cparasitic c=50f
XCwire6 PH6 0 cparasitic c=50f
XCwire7 PH7 0 cparasitic c=50f

* Couple seeded noise into one node of each core
* About 0.5 mV rms on the node stands in for the device noise that starts a real ring.
VNOISEA noise_a 0 dc 0 trrandom(2 50p 0 {sigma} 0)
CNOISEA noise_a N0 1f
VNOISEB noise_b 0 dc 0 trrandom(2 50p 0 {sigma} 0)
CNOISEB noise_b N1 1f

* Read VREG through a 10 ns low-pass, so the ring ripple does not hide its settling
RPROBE VREG vreg_probe 10k
CPROBE vreg_probe 0 1p

* Carry the modes switch into the control section
VMODES modes_node 0 {modes}
RMODES modes_node 0 1meg

.ic v(N0)={s0*vreg_set} v(N1)={s1*vreg_set} v(N2)={s2*vreg_set} v(N3)={s3*vreg_set}
+ v(N4)={s4*vreg_set} v(N5)={s5*vreg_set} v(N6)={s6*vreg_set} v(N7)={s7*vreg_set}

.options method=trap klu

.control
set noaskquit
let vdd_value = @VDD[dc]
let run_modes = @VMODES[dc]
let failures = 0

* Start from rest at code 31 and time the ring into its 45 degree mode
let stop = 3.5e-6
let enable_time = 10e-9
let sample = 25e-9
let tolerance_deg = 5
let settle_band = 5e-3
let ring_time = -1
let vreg_time = -1
let vreg_final = 0
let final_phase = -1
let wrong_samples = 0
let t_a = -1
let t_a2 = -1
let t_b = -1
echo "ring_start: start from rest at code 31"

* Keep only the nets that are measured, because a run stores several GB otherwise
save v(n0) v(n1) v(n4) v(n5) v(vreg) v(vreg_probe)
tran 25p $&stop 0 25p
let d04 = v(n0) - v(n4)
let d15 = v(n1) - v(n5)

* Sample the coupled phase every 25 ns
let from = enable_time
let last_bad = enable_time
while from < stop - sample
  let to = from + sample
  let phase = -1
  let t_a = -1
  let t_a2 = -1
  let t_b = -1
  meas tran swing_high max v(n0) from=$&from to=$&to
  meas tran swing_low min v(n0) from=$&from to=$&to
  let swing = swing_high - swing_low
  if swing > 0.1
    meas tran t_a when d04=0 rise=1 from=$&from
    meas tran t_a2 when d04=0 rise=2 from=$&from
    if t_a > 0
      if t_a2 > t_a
        if t_a2 < to
          meas tran t_b when d15=0 rise=1 from=$&t_a
          if t_b > t_a
            let phase = 360 * (t_b - t_a) / (t_a2 - t_a)
          end
        end
      end
    end
  end
  if abs(phase - 45) > tolerance_deg
    let last_bad = to
    let wrong_samples = wrong_samples + 1
  end
  let final_phase = phase
  let from = to
end
let ring_time = last_bad - enable_time

* Time VREG into its settling band
let average_from = stop - 200e-9
meas tran vreg_final avg v(vreg_probe) from=$&average_from to=$&stop
let vreg_error = abs(v(vreg_probe) - vreg_final)
let vreg_time = -1
meas tran vreg_last when vreg_error=$&settle_band cross=last
let vreg_time = vreg_last - enable_time
meas tran vreg_last_fine when vreg_error=1e-3 cross=last
let vreg_fine_us = (vreg_last_fine - enable_time) * 1e6
let start_time = ring_time
if vreg_time > start_time
  let start_time = vreg_time
end
let ring_start_us = ring_time * 1e6
let vreg_settle_us = vreg_time * 1e6
let start_us = start_time * 1e6
echo "final_phase_deg = $&final_phase"
echo "vreg_final_v = $&vreg_final"
echo "ring_start_us = $&ring_start_us"
echo "vreg_settle_us = $&vreg_settle_us"
echo "vreg_settle_1mv_us = $&vreg_fine_us"
echo "start_us = $&start_us"
if ring_time > stop - enable_time - 4 * sample
  echo "ring_start: the ring is not in its 45 degree mode by the end of the run"
  let failures = failures + 1
end
setplot const
destroy tran1

* Disable the regulator and force VREG for the starting-state cases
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
if run_modes < 0.5
  let vreg_index = 4
  echo "ring_start: starting-state cases skipped, modes = 0"
end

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
    alterparam rforce = 2
    alterparam enable = 0
    alterparam sigma = 0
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
    echo "ring_start: vreg $&vreg_value start $&start_index"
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
if run_modes > 0.5
  echo "worst_mode_error_deg = $&worst_offset"
  echo "starts_not_at_45_deg = $&wrong_mode"
end
echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
