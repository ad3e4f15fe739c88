Lock window against FB phase steps

.include circuits/pfd.sp
.include circuits/charge_pump.sp
.include circuits/bandgap.sp
.include circuits/loop_filter.sp
.include circuits/lock_window.sp

* FB moves by offset from its second edge on, positive offset is FB late
.param offset=0
.param period=20n
.param first=5n
.param edge=50p
.param high_time={period/2-edge}

* Supply and logic sources through 1 kOhm
Vdd vdd 0 {vdd}
Vrstb rstb_source 0 pwl(0 0 2n 0 2.05n {vdd} 72n {vdd} 72.05n 0)
Rrstb rstb_source rstb 1k
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vlow low_source 0 0
Rlow low_source low 1k

* REF and FB behind 200 Ohm with 50 ps edges
Vref ref_source 0 pulse(0 {vdd} {first} {edge} {edge} {high_time} {period})
Rref ref_source ref 200
Vfb fb_source 0 pwl(
+ 0 0 {first} 0 {first+edge} {vdd} {first+period/2} {vdd} {first+period/2+edge} 0
+ {first+period+offset} 0 {first+period+offset+edge} {vdd} {first+1.5*period+offset} {vdd} {first+1.5*period+offset+edge} 0
+ {first+2*period+offset} 0 {first+2*period+offset+edge} {vdd} {first+2.5*period+offset} {vdd} {first+2.5*period+offset+edge} 0
+ {first+3*period+offset} 0 {first+3*period+offset+edge} {vdd} )
Rfb fb_source fb 200

* PFD, pump at code 7 and filter as in the PLL
Xpfd ref fb rstb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb rstb low low low high high high low IREF_PUMP pump vdd 0 charge_pump

* feed the reference from the bandgap, its string output on a string's resistance
XBG vdd 0 vdd IREF_STRING IREF_PUMP VBG bandgap
XRSTRING IREF_STRING 0 0 rppd w=8u l=1200u b=0
Xfilter pump vctrl 0 loop_filter
XCring vctrl 0 cap_cmim w=9.98u l=9.98u
Xlock ref fb up dn rstb phase_ok vdd 0 lock_window

* Load PHASE_OK with a logic flop input
Xlogic logic_q logic_qn ref phase_ok high vdd 0 sg13g2_dfrbp_1

.ic v(pump)={vdd/2} v(vctrl)={vdd/2} v(xfilter.zero_node)={vdd/2}
.options method=trap reltol=1e-4 klu

.control
set noaskquit
let supply = @Vdd[dc]
let half = supply / 2
let failures = 0
let steps = 10
let bracket = 2.5e-9
let window_early = 0
let window_late = 0
let delay_ref = 0
let delay_fb = 0
let pfd_pulse = 0
let zero_ok = 0
let rstb_clears = 0

let trial = 0

* Check the zero offset first
echo "lock_window: zero offset"
alterparam offset = 0
reset
tran 10p 76n 0 50p
meas tran before find v(phase_ok) at=30n
meas tran after_a find v(phase_ok) at=50n
meas tran after_b find v(phase_ok) at=70n
meas tran at_end find v(phase_ok) at=75n
meas tran ref_mid when v(ref)=$&half rise=2
meas tran ref_late_mid when v(xlock.ref_late)=$&half rise=2
meas tran fb_mid when v(fb)=$&half rise=2
meas tran fb_late_mid when v(xlock.fb_late)=$&half rise=2
meas tran up_rise when v(up)=$&half rise=2
meas tran up_fall when v(up)=$&half fall=2
let delay_ref = ref_late_mid - ref_mid
let delay_fb = fb_late_mid - fb_mid
let pfd_pulse = up_fall - up_rise
if before > half
  if after_a > half
    if after_b > half
      let zero_ok = 1
    end
  end
end
if at_end < half
  let rstb_clears = 1
end
if zero_ok = 0
  echo "lock_window: PHASE_OK is low at zero offset"
  let failures = failures + 1
end
if rstb_clears = 0
  echo "lock_window: RSTB low does not clear PHASE_OK"
  let failures = failures + 1
end
destroy all

* Halve the bracket on each side, FB late then FB early
foreach side 1 -1
  let inside_offset = 0
  let outside_offset = bracket
  let index = 0
  while index <= steps
    if index = 0
      let trial = outside_offset
    else
      let trial = (inside_offset + outside_offset) / 2
    end
    let signed = $side * trial
    alterparam offset = $&signed
    reset
    tran 10p 76n 0 50p
    meas tran before find v(phase_ok) at=30n
    meas tran after_a find v(phase_ok) at=50n
    meas tran after_b find v(phase_ok) at=70n
    let inside_now = 0
    if after_a > half
      if after_b > half
        let inside_now = 1
      end
    end
    let low_now = 0
    if after_a < half
      if after_b < half
        let low_now = 1
      end
    end
    if before < half
      echo "lock_window: PHASE_OK is low ahead of the step at offset $&signed"
      let failures = failures + 1
    end
    if inside_now = 0
      if low_now = 0
        echo "lock_window: PHASE_OK toggles at offset $&signed"
      end
    end
    if index = 0
      if inside_now = 1
        echo "lock_window: PHASE_OK stays high at offset $&signed"
        let failures = failures + 1
      end
    else
      if inside_now = 1
        let inside_offset = trial
      else
        let outside_offset = trial
      end
    end
    echo "lock_window: side $side offset $&signed inside $&inside_now"
    destroy all
    let index = index + 1
  end
  if $side > 0
    let window_late = outside_offset
  else
    let window_early = outside_offset
  end
end

* Report the window and the delays
let window_late_ps = window_late * 1e12
let window_early_ps = window_early * 1e12
let delay_ps = (delay_ref + delay_fb) / 2 * 1e12
let delay_mismatch_ps = (delay_ref - delay_fb) * 1e12
let pfd_pulse_ps = pfd_pulse * 1e12
let resolution_ps = bracket / 2^steps * 1e12

* Refer the window to a PFD whose UP pulse starts on the REF edge, as the model's does
let model_window_ps = (window_late_ps + window_early_ps) / 2 + pfd_pulse_ps
echo "window_late_ps = $&window_late_ps"
echo "window_early_ps = $&window_early_ps"
echo "delay_ps = $&delay_ps"
echo "delay_mismatch_ps = $&delay_mismatch_ps"
echo "pfd_pulse_ps = $&pfd_pulse_ps"
echo "model_window_ps = $&model_window_ps"
echo "resolution_ps = $&resolution_ps"
echo "zero_offset_ok = $&zero_ok"
echo "rstb_clears = $&rstb_clears"
echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
