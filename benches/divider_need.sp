Highest ring frequency that the divider sees on the chosen band
.include circuits/regulator.sp
.include circuits/bandgap.sp
.include circuits/ring.sp
.include circuits/buffer.sp
.include circuits/divider.sp

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=1
.param p0_bit=0 p1_bit=0 p2_bit=1
.param vshare=0.5
.param en_time=1

* Place the start levels from the string's design values, so that the held ring draws about its running current.
.param code_value={bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4}
.param vclamp={0.508*pow(1.0218, code_value)}

* supply
Vss VSS 0 dc 0
Vdd VDD 0 dc {vdd}

* drive the logic pins through 1 kohm
Vb0 b0_drive 0 dc {vdd*bit0}
Vb1 b1_drive 0 dc {vdd*bit1}
Vb2 b2_drive 0 dc {vdd*bit2}
Vb3 b3_drive 0 dc {vdd*bit3}
Vb4 b4_drive 0 dc {vdd*bit4}
Rb0 b0_drive B0 1k
Rb1 b1_drive B1 1k
Rb2 b2_drive B2 1k
Rb3 b3_drive B3 1k
Rb4 b4_drive B4 1k
Vp0 p0_drive 0 dc {vdd*p0_bit}
Vp1 p1_drive 0 dc {vdd*p1_bit}
Vp2 p2_drive 0 dc {vdd*p2_bit}
Rp0 p0_drive P0 1k
Rp1 p1_drive P1 1k
Rp2 p2_drive P2 1k
Ven_reg en_reg_drive 0 dc {vdd}
Ren_reg en_reg_drive EN_REG 1k
Ven_div en_div_drive 0 pwl(0 0 {en_time} 0 {en_time+50p} {vdd})
Ren_div en_div_drive EN_DIV 1k

* force VCTRL through 100 ohm
* Start at VDD/2 and ramp to the forced level by 10 ns. Forced to 0 V from the start, the operating point of the
* extracted ring fails at ss and -40 C, where the turned-off tuning devices leave RTN nodes almost floating.
Vforce force 0 pwl(0 {vdd/2} 2n {vdd/2} 10n {vshare*vdd})
Rforce force VCTRL 100

* regulator, ring and phase buffers as in the top level
xbandgap VDD VSS EN_REG IREF_STRING IREF_PUMP VBG bandgap
* load the pump output near the pump diode's voltage
XRPUMP IREF_PUMP VSS VSS rppd w=1u l=80u b=0
xregulator VDD VSS EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator
xring VREG VSS VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring
xbuffer0 N0 N4 PH0 VDD VSS buffer
xbuffer1 N1 N5 PH1 VDD VSS buffer
xbuffer2 N2 N6 PH2 VDD VSS buffer
xbuffer3 N3 N7 PH3 VDD VSS buffer
xbuffer4 N4 N0 PH4 VDD VSS buffer
xbuffer5 N5 N1 PH5 VDD VSS buffer
xbuffer6 N6 N2 PH6 VDD VSS buffer
xbuffer7 N7 N3 PH7 VDD VSS buffer

* divider on PH0, dummies on the other phases
xdivider PH0 P0 P1 P2 EN_DIV FB VDD VSS divider
xdummy1 dummy1 PH1 VDD VSS sg13g2_inv_1
xdummy2 dummy2 PH2 VDD VSS sg13g2_inv_1
xdummy3 dummy3 PH3 VDD VSS sg13g2_inv_1
xdummy4 dummy4 PH4 VDD VSS sg13g2_inv_1
xdummy5 dummy5 PH5 VDD VSS sg13g2_inv_1
xdummy6 dummy6 PH6 VDD VSS sg13g2_inv_1
xdummy7 dummy7 PH7 VDD VSS sg13g2_inv_1

* phase loads, each a buf_8 input and 50 fF of wire
Vload load_supply 0 dc {vdd}
xload0 load_out0 PH0 load_supply 0 sg13g2_buf_8
xload1 load_out1 PH1 load_supply 0 sg13g2_buf_8
xload2 load_out2 PH2 load_supply 0 sg13g2_buf_8
xload3 load_out3 PH3 load_supply 0 sg13g2_buf_8
xload4 load_out4 PH4 load_supply 0 sg13g2_buf_8
xload5 load_out5 PH5 load_supply 0 sg13g2_buf_8
xload6 load_out6 PH6 load_supply 0 sg13g2_buf_8
xload7 load_out7 PH7 load_supply 0 sg13g2_buf_8
XCwire0 PH0 0 cparasitic c=50f
XCwire1 PH1 0 cparasitic c=50f
XCwire2 PH2 0 cparasitic c=50f
XCwire3 PH3 0 cparasitic c=50f
XCwire4 PH4 0 cparasitic c=50f
XCwire5 PH5 0 cparasitic c=50f
XCwire6 PH6 0 cparasitic c=50f
XCwire7 PH7 0 cparasitic c=50f

* FB load, the PFD input flop and its route
XCW_fb FB 0 cparasitic c=20f
Xpfd_flop fb_q fb_qn FB VDD VDD VDD VSS sg13g2_dfrbp_1

* start the ring with its phase nodes held apart
.ic v(N0)={0.085*vclamp} v(N4)={0.54*vclamp} v(N2)={0.54*vclamp} v(N6)={0.085*vclamp}
+ v(N1)={0.085*vclamp} v(N5)={0.54*vclamp} v(N3)={0.54*vclamp} v(N7)={0.085*vclamp}
.options method=trap klu

.control
set noaskquit
let target_hz = 600e6
let n_set = 12
let failures = 0
let trial_hz = vector(32)*0
let highest_hz = 0
let code = 0
let bit = 16
let pass = 0
save v(PH0) v(FB) v(VDD)

* create the loop vectors before the first analysis, so that destroy all leaves them
let trial = -1
let f_now = 0
let cycles_now = 0
let chosen = 0

* search the band at VCTRL = VDD/2 as the calibration does
* Each trial keeps its bit when the ring is at most N times the reference, then the nearer of code and
* code + 1 is taken. Trials already run are not run again.
while pass < 7
  let trial = -1
  if pass < 5
    let trial = code + bit
  end
  if pass = 5 and trial_hz[code] = 0
    let trial = code
  end
  if pass = 6 and code < 31
    let trial = code + 1
  end
  if trial >= 0
    if trial_hz[trial] = 0
      let rest = trial
      let b4 = floor(rest/16)
      let rest = rest - 16*b4
      let b3 = floor(rest/8)
      let rest = rest - 8*b3
      let b2 = floor(rest/4)
      let rest = rest - 4*b2
      let b1 = floor(rest/2)
      let b0 = rest - 2*b1
      alterparam bit0 = $&b0
      alterparam bit1 = $&b1
      alterparam bit2 = $&b2
      alterparam bit3 = $&b3
      alterparam bit4 = $&b4
      alterparam en_time = 1
      reset
      echo "divider_need: band trial at code $&trial"
      tran 50p 60n
      let half = v(VDD)[0]/2
      let trial_period = 0
      let trial_short = 0
      meas tran trial_period trig v(PH0) val=$&half rise=1 from=30n targ v(PH0) val=$&half rise=11 from=30n
      if trial_period > 0
        let trial_hz[trial] = 10/trial_period
      else

        * Count four cycles, because a low band fits fewer than ten in the window.
        meas tran trial_short trig v(PH0) val=$&half rise=1 from=30n targ v(PH0) val=$&half rise=5 from=30n
        if trial_short > 0
          let trial_hz[trial] = 4/trial_short
        else
          let failures = failures + 1
          echo "divider_need: no PH0 frequency at code $&trial"
          let trial_hz[trial] = 1
        end
      end
      let f_now = trial_hz[trial]
      echo "divider_need: code $&trial runs at $&f_now Hz"
      if f_now > highest_hz
        let highest_hz = f_now
      end
      destroy all
    end
    if pass < 5 and trial_hz[trial] <= target_hz
      let code = trial
    end
  end
  let bit = floor(bit/2)
  let pass = pass + 1
end
let chosen = code
if code < 31
  if abs(trial_hz[code + 1] - target_hz) < abs(trial_hz[code] - target_hz)
    let chosen = code + 1
  end
end

* set the chosen band
let rest = chosen
let b4 = floor(rest/16)
let rest = rest - 16*b4
let b3 = floor(rest/8)
let rest = rest - 8*b3
let b2 = floor(rest/4)
let rest = rest - 4*b2
let b1 = floor(rest/2)
let b0 = rest - 2*b1
alterparam bit0 = $&b0
alterparam bit1 = $&b1
alterparam bit2 = $&b2
alterparam bit3 = $&b3
alterparam bit4 = $&b4

* count from the ring's own PH0 at VCTRL = 0, N = 12 and N = 8, then at 3/8 VDD, N = 12
compose run_vctrl values 0 0 0.375
compose run_p2 values 1 0 1
compose run_n values 12 8 12
let run_hz = vector(3)*0
let run_cycles = vector(3)*0
let run_index = 0
while run_index < 3
  let vctrl_share = run_vctrl[run_index]
  let p2_now = run_p2[run_index]
  let n_now = run_n[run_index]
  alterparam p2_bit = $&p2_now
  alterparam vshare = $&vctrl_share
  alterparam en_time = 40n
  reset
  echo "divider_need: band $&chosen, VCTRL at $&vctrl_share of VDD, N $&n_now"
  tran 50p 110n
  let half = v(VDD)[0]/2
  let ph0_period = 0
  let t_fb2 = -1
  let t_fb3 = -1
  meas tran ph0_period trig v(PH0) val=$&half rise=1 from=30n targ v(PH0) val=$&half rise=41 from=30n
  meas tran t_fb2 when v(FB)=$&half rise=2
  meas tran t_fb3 when v(FB)=$&half rise=3
  if ph0_period > 0 and t_fb2 > 0 and t_fb3 > 0
    let run_hz[run_index] = 40/ph0_period
    let run_cycles[run_index] = (t_fb3 - t_fb2)*40/ph0_period
    let cycles_now = run_cycles[run_index]
    let f_now = run_hz[run_index]
    echo "divider_need: PH0 at $&f_now Hz, FB period of $&cycles_now PH0 cycles"
    if abs(cycles_now - n_now) > 0.05
      let failures = failures + 1
      echo "divider_need: the divider miscounts at N $&n_now"
    end
  else
    let failures = failures + 1
    echo "divider_need: no PH0 frequency or fewer than three FB edges"
  end
  destroy all
  let run_index = run_index + 1
end

* print the results
let search_mhz = highest_hz/1e6
let ground_mhz = run_hz[0]/1e6
let gain_mhz = run_hz[2]/1e6
let need_mhz = search_mhz
if ground_mhz > need_mhz
  let need_mhz = ground_mhz
end
if gain_mhz > need_mhz
  let need_mhz = gain_mhz
end
let cycles_ground_12 = run_cycles[0]
let cycles_ground_8 = run_cycles[1]
let cycles_gain_12 = run_cycles[2]
echo "band_n12 = $&chosen"
echo "search_max_mhz = $&search_mhz"
echo "ring_gain_preset_mhz = $&gain_mhz"
echo "ring_vctrl_ground_mhz = $&ground_mhz"
echo "divider_need_mhz = $&need_mhz"
echo "fb_cycles_ground_n12 = $&cycles_ground_12"
echo "fb_cycles_ground_n8 = $&cycles_ground_8"
echo "fb_cycles_gain_n12 = $&cycles_gain_12"
echo "divider_need_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
