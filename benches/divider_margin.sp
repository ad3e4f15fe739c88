Divider clock margin above the operating range

* include the corner header that make block writes into the run folder
.include corner.spice
.include sg13g2_stdcell.spice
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
compose frequencies values 900e6 1000e6 1100e6 1200e6 1400e6
compose codes values 0 7
let f_count = length(frequencies)
let passed = vector(10)
let failures = 0

* step the clock up at N = 8 and N = 15
let f_index = 0
while f_index < f_count
  let f_now = frequencies[f_index]
  let period = 1 / f_now
  alterparam fclk = $&f_now
  let c_index = 0
  while c_index < 2
    let code = codes[c_index]
    let slot = f_index * 2 + c_index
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
    echo "divider_margin: $&f_mhz MHz, N $&n_set"
    tran 10p $&t_stop 0 $&t_max uic

    let v_half = v(vdd)[0] / 2
    let t_fb1 = -1
    let t_fb2 = -1
    let t_fb3 = -1
    meas tran t_fb1 when v(fb)=$&v_half rise=1
    meas tran t_fb2 when v(fb)=$&v_half rise=2
    meas tran t_fb3 when v(fb)=$&v_half rise=3
    if t_fb1 < 0 or t_fb2 < 0 or t_fb3 < 0
      echo "divider_margin: FB did not rise three times"
      let passed[slot] = 0
    else
      let count_a = (t_fb2 - t_fb1) / period
      let count_b = (t_fb3 - t_fb2) / period
      if abs(count_a - n_set) < 0.05 and abs(count_b - n_set) < 0.05
        let passed[slot] = 1
      else
        let passed[slot] = 0
      end
      echo "divider_margin: periods of $&count_a and $&count_b CLK cycles"
    end
    destroy all
    let c_index = c_index + 1
  end
  let f_index = f_index + 1
end

* print the results
let best_mhz = 0
let still_good = 1
let f_index = 0
while f_index < f_count
  let f_mhz = frequencies[f_index] / 1e6
  let ok_8 = passed[f_index * 2]
  let ok_15 = passed[f_index * 2 + 1]
  echo "margin_pass_n8_mhz_$&f_mhz = $&ok_8"
  echo "margin_pass_n15_mhz_$&f_mhz = $&ok_15"
  if still_good = 1 and ok_8 = 1 and ok_15 = 1
    let best_mhz = f_mhz
  else
    let still_good = 0
  end
  let f_index = f_index + 1
end
echo "divider_max_clk_mhz = $&best_mhz"
.endc

.end
