Divider count, latency after EN and CLK load

.include circuits/divider.sp

.param fclk=700e6
.param p0_bit=0
.param p1_bit=0
.param p2_bit=0
.param en_time=3.3n

* power the divider from its own source
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* drive CLK from a kit buffer like a phase output
Vclk clk_src 0 PULSE(0 {vdd} 1n 40p 40p {0.5/fclk-40p} {1/fclk})
Rclk clk_src clk_pre 200
Xphase clk_buf clk_pre vdd 0 sg13g2_buf_2
Vclk_sense clk_buf clk 0

* set P and EN behind 1 kohm
Vp0 p0_src 0 {p0_bit*vdd}
Rp0 p0_src p0 1k
Vp1 p1_src 0 {p1_bit*vdd}
Rp1 p1_src p1 1k
Vp2 p2_src 0 {p2_bit*vdd}
Rp2 p2_src p2 1k
Ven en_src 0 PWL(0 0 {en_time} 0 {en_time+40p} {vdd})
Ren en_src en 1k

Xdiv clk p0 p1 p2 en fb vdd_div 0 divider

* load FB with the PFD input flop and its route
XCW_fb fb 0 cparasitic c=20f
Xpfd_flop fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

* start from zero with uic, because the operating point of the held latch
* chain costs more than the whole transient
.options method=trap reltol=1e-3

.control
set noaskquit
let failures = 0
compose frequencies values 700e6 800e6
let n_all = vector(10)
let spread_all = vector(10)
let latency_all = vector(10)
let delay_all = vector(10)
let supply_all = vector(10)
let clk_cap = vector(2) - 1
let hold_peak = vector(10)

* count N = 8 to 12 at each clock frequency
let f_index = 0
while f_index < 2
  let f_now = frequencies[f_index]
  let period = 1 / f_now
  alterparam fclk = $&f_now
  alterparam en_time = 3.3n
  let code = 0
  while code < 5
    let slot = f_index * 5 + code
    let n_set = 8 + code
    let b0 = code - 2 * floor(code / 2)
    let b1 = floor(code / 2) - 2 * floor(code / 4)
    let b2 = floor(code / 4) - 2 * floor(code / 8)
    alterparam p0_bit = $&b0
    alterparam p1_bit = $&b1
    alterparam p2_bit = $&b2
    reset
    let t_stop = 3.3n + (12 + 2.2 * n_set) * period
    let t_max = period / 50
    let f_mhz = f_now / 1e6
    echo "divider_count: $&f_mhz MHz, N $&n_set"
    tran 10p $&t_stop 0 $&t_max uic

    let v_half = v(vdd)[0] / 2
    let t_fb1 = -1
    let t_fb2 = -1
    let t_fb3 = -1
    let t_en = -1
    let t_clk0 = -1
    let supply_charge = -1
    meas tran t_en when v(en)=$&v_half rise=1
    meas tran t_clk0 when v(clk)=$&v_half rise=1
    meas tran t_fb1 when v(fb)=$&v_half rise=1
    meas tran t_fb2 when v(fb)=$&v_half rise=2
    meas tran t_fb3 when v(fb)=$&v_half rise=3
    let supply = -i(vdd_div)
    meas tran supply_charge integ supply from=$&t_fb1 to=$&t_fb3
    let fb_peak = -1
    meas tran fb_peak max v(fb) from=1n to=$&t_en
    let hold_peak[slot] = fb_peak
    if t_fb1 < 0 or t_fb2 < 0 or t_fb3 < 0 or t_en < 0 or t_clk0 < 0 or supply_charge < 0 or fb_peak < 0
      let failures = failures + 1
      echo "divider_count: a measure failed, FB did not rise three times"
      let n_all[slot] = -1
    else
      let count_a = (t_fb2 - t_fb1) / period
      let count_b = (t_fb3 - t_fb2) / period
      let n_all[slot] = (t_fb3 - t_fb1) / (2 * period)
      let spread_all[slot] = abs(count_a - count_b)
      let supply_all[slot] = supply_charge / (t_fb3 - t_fb1) * 1e6

      * count CLK rising edges from EN, the first one after EN is edge one
      let k_en = ceil((t_en - t_clk0) / period)
      let k_fb = floor((t_fb1 - t_clk0) / period)
      let latency_all[slot] = k_fb - k_en + 1
      let delay_all[slot] = (t_fb1 - t_clk0 - k_fb * period) * 1e12
      let latency_now = latency_all[slot]
      let delay_now = delay_all[slot]
      let supply_now = supply_all[slot]
      echo "divider_count: periods of $&count_a and $&count_b CLK cycles, latency $&latency_now, CLK to FB $&delay_now ps, supply $&supply_now uA"
    end

    * take the CLK input charge on one rising and one falling edge
    if slot = 4
      let t_edge = t_clk0 + 12 * period
      let t_a = t_edge - period / 4
      let t_b = t_edge + period / 4
      let t_c = t_edge + period * 3 / 4
      let rise_charge = -1
      let fall_charge = 1
      meas tran rise_charge integ i(vclk_sense) from=$&t_a to=$&t_b
      meas tran fall_charge integ i(vclk_sense) from=$&t_b to=$&t_c
      if rise_charge < 0 or fall_charge > 0
        let failures = failures + 1
        echo "divider_count: CLK charge measure failed"
      else
        let clk_cap[0] = (rise_charge - fall_charge) / (2 * v(vdd)[0]) * 1e15
      end
    end

    destroy all
    let code = code + 1
  end
  let f_index = f_index + 1
end

* move EN across one CLK period at 700 MHz, N = 8
let phase_latency = vector(4)
let phase_delay = vector(4)
let period = 1 / 700e6
alterparam fclk = 700e6
alterparam p0_bit = 0
alterparam p1_bit = 0
alterparam p2_bit = 0
let j = 0
while j < 4
  let en_now = 3.3n + j * period / 4
  alterparam en_time = $&en_now
  reset
  let t_stop = en_now + 16 * period
  let t_max = period / 50
  echo "divider_count: EN at $&en_now s"
  tran 10p $&t_stop 0 $&t_max uic
  let v_half = v(vdd)[0] / 2
  let t_en = -1
  let t_clk0 = -1
  let t_fb1 = -1
  meas tran t_en when v(en)=$&v_half rise=1
  meas tran t_clk0 when v(clk)=$&v_half rise=1
  meas tran t_fb1 when v(fb)=$&v_half rise=1
  if t_en < 0 or t_clk0 < 0 or t_fb1 < 0
    let failures = failures + 1
    echo "divider_count: a measure failed in the EN phase run"
    let phase_latency[j] = -1
  else
    let k_en = ceil((t_en - t_clk0) / period)
    let k_fb = floor((t_fb1 - t_clk0) / period)
    let phase_latency[j] = k_fb - k_en + 1
    let phase_delay[j] = (t_fb1 - t_clk0 - k_fb * period) * 1e12
    let en_phase = (t_en - t_clk0 - (k_en - 1) * period) / period * 360
    let latency_now = phase_latency[j]
    echo "divider_count: EN at $&en_phase degrees after a CLK rise, latency $&latency_now"
  end
  destroy all
  let j = j + 1
end

* print the results
let code = 0
while code < 5
  let n_set = 8 + code
  let n_now = n_all[code]
  let n_fast = n_all[code + 5]
  let spread_now = max(spread_all[code], spread_all[code + 5])
  let latency_now = latency_all[code]
  let delay_now = delay_all[code]
  let delay_fast = delay_all[code + 5]
  let supply_now = supply_all[code]
  echo "n_measured_$&n_set = $&n_now"
  echo "n_measured_at_800mhz_$&n_set = $&n_fast"
  echo "n_period_spread_$&n_set = $&spread_now"
  echo "first_edge_cycles_$&n_set = $&latency_now"
  echo "clk_to_fb_ps_$&n_set = $&delay_now"
  echo "clk_to_fb_ps_at_800mhz_$&n_set = $&delay_fast"
  echo "divider_supply_ua_$&n_set = $&supply_now"
  let code = code + 1
end
let j = 0
while j < 4
  let quarter = j
  let latency_now = phase_latency[j]
  echo "first_edge_cycles_en_quarter_$&quarter = $&latency_now"
  let j = j + 1
end
let clk_cap_ff = clk_cap[0]
echo "clk_input_ff = $&clk_cap_ff"
let hold_peak_mv = 0
let j = 0
while j < 10
  if hold_peak[j] * 1e3 > hold_peak_mv
    let hold_peak_mv = hold_peak[j] * 1e3
  end
  let j = j + 1
end
echo "fb_peak_before_en_mv = $&hold_peak_mv"
echo "divider_measure_failures = $&failures"
.endc

.end
