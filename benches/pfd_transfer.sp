PFD transfer and minimum pulse width

.include circuits/pfd.sp

.param offset=0
.param period=20n
.param first_edge=4n
.param rstb_release=1n

* apply supply and reset
Vdd vdd 0 {vdd}
Vrstb rstb_src 0 PWL(0 0 {rstb_release} 0 {rstb_release+40p} {vdd})
Rrstb rstb_src rstb 200

* drive REF and FB behind 200 ohm, FB late for a positive offset
Vref ref_src 0 PULSE(0 {vdd} {first_edge} 40p 40p {period/2} {period})
Rref ref_src ref 200
Vfb fb_src 0 PULSE(0 {vdd} {first_edge+offset} 40p 40p {period/2} {period})
Rfb fb_src fb 200

Xpfd ref fb rstb up upb dn dnb vdd 0 pfd

* load with the pump switch gates
XCup up 0 cparasitic c=10f
XCupb upb 0 cparasitic c=10f
XCdn dn 0 cparasitic c=10f
XCdnb dnb 0 cparasitic c=10f

.options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set noaskquit
compose offsets values (-2e-9) (-1e-9) (-5e-10) (-2e-10) (-1e-10) (-5e-11) (-2e-11) (-1e-11) (-5e-12) (-2e-12) (-1e-12) 0 1e-12 2e-12 5e-12 1e-11 2e-11 5e-11 1e-10 2e-10 5e-10 1e-9 2e-9
let count = length(offsets)
let diffs = vector(count)
let failures = 0
let figures = vector(8)
let window_start = 1.5n
let window_stop = 9.5n
let k = 0
echo "pfd_transfer: sweeping $&count offsets"

* sweep the phase offset
while k < count
  let offset_now = offsets[k]
  alterparam offset = $&offset_now
  reset
  tran 2p 10n 0 5p

  let up_area = -1
  let dn_area = -1
  meas tran up_area integ v(up) from=$&window_start to=$&window_stop
  meas tran dn_area integ v(dn) from=$&window_start to=$&window_stop
  if up_area < 0 or dn_area < 0
    let failures = failures + 1
    echo "pfd_transfer: a measure failed at offset index $&k"
  end
  let diffs[k] = (up_area - dn_area) / v(vdd)[0]
  let offset_ps = offset_now * 1e12
  let diff_ps = diffs[k] * 1e12
  echo "pfd_transfer: offset $&offset_ps ps, up minus dn $&diff_ps ps"
  destroy all
  let k = k + 1
end

* rerun at zero offset for widths, skew and supply charge
echo "pfd_transfer: zero offset run"
alterparam offset = 0
reset
tran 2p 10n 0 5p
let v_half = v(vdd)[0] / 2
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
let upb_fall = -1
let upb_rise = -1
let dnb_fall = -1
let dnb_rise = -1
let charge = -1
meas tran up_rise when v(up)=$&v_half rise=1 from=$&window_start to=$&window_stop
meas tran up_fall when v(up)=$&v_half fall=1 from=$&window_start to=$&window_stop
meas tran dn_rise when v(dn)=$&v_half rise=1 from=$&window_start to=$&window_stop
meas tran dn_fall when v(dn)=$&v_half fall=1 from=$&window_start to=$&window_stop
meas tran upb_fall when v(upb)=$&v_half fall=1 from=$&window_start to=$&window_stop
meas tran upb_rise when v(upb)=$&v_half rise=1 from=$&window_start to=$&window_stop
meas tran dnb_fall when v(dnb)=$&v_half fall=1 from=$&window_start to=$&window_stop
meas tran dnb_rise when v(dnb)=$&v_half rise=1 from=$&window_start to=$&window_stop
let supply = -i(vdd)
meas tran charge integ supply from=$&window_start to=$&window_stop
let q_rise = -1
let reset_fall = -1
meas tran q_rise when v(xpfd.dn_q)=$&v_half rise=1 from=$&window_start to=$&window_stop
meas tran reset_fall when v(xpfd.reset_b)=$&v_half fall=1 from=$&window_start to=$&window_stop
let ref_current = -i(vref)
let ref_charge = -1
meas tran ref_charge integ ref_current from=3.7n to=4.7n
if up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0 or upb_fall < 0 or upb_rise < 0 or dnb_fall < 0 or dnb_rise < 0 or charge < 0 or ref_charge < 0 or q_rise < 0 or reset_fall < 0
  let failures = failures + 1
  echo "pfd_transfer: a measure failed in the zero offset run"
end
let figures[0] = (up_fall - up_rise) * 1e12
let figures[1] = (dn_fall - dn_rise) * 1e12
let figures[2] = max(abs(upb_fall - up_rise), abs(upb_rise - up_fall)) * 1e12
let figures[3] = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall)) * 1e12
let figures[4] = charge / 20n * 1e6
let figures[7] = (reset_fall - q_rise) * 1e12
let figures[6] = ref_charge / v(vdd)[0] * 1e15
destroy all

* hold RSTB low through a leading REF edge
echo "pfd_transfer: RSTB hold run"
alterparam offset = 500p
alterparam rstb_release = 12n
reset
tran 2p 10n 0 5p
let up_peak = -1
let dn_peak = -1
meas tran up_peak max v(up) from=2n to=10n
meas tran dn_peak max v(dn) from=2n to=10n
if up_peak < 0 or dn_peak < 0
  let failures = failures + 1
  echo "pfd_transfer: a measure failed in the RSTB hold run"
end
let figures[5] = max(up_peak, dn_peak) * 1e3
destroy all

* print the results
let k = 0
while k < count
  let offset_ps = offsets[k] * 1e12
  let diff_ps = diffs[k] * 1e12
  echo "pfd_diff_ps_at_$&offset_ps = $&diff_ps"
  let k = k + 1
end
let min_up_ps = figures[0]
let min_dn_ps = figures[1]
let skew_up_ps = figures[2]
let skew_dn_ps = figures[3]
let supply_ua = figures[4]
let hold_peak_mv = figures[5]
echo "pfd_min_up_ps = $&min_up_ps"
echo "pfd_min_dn_ps = $&min_dn_ps"
let reset_delay_ps = figures[7]
echo "pfd_reset_delay_ps = $&reset_delay_ps"
echo "pfd_complement_skew_up_ps = $&skew_up_ps"
echo "pfd_complement_skew_dn_ps = $&skew_dn_ps"
echo "pfd_supply_ua_at_50mhz = $&supply_ua"
echo "pfd_rstb_hold_peak_mv = $&hold_peak_mv"
let ref_input_ff = figures[6]
echo "pfd_ref_input_ff = $&ref_input_ff"
echo "pfd_measure_failures = $&failures"
.endc

.end
