Divider clock margin, driven by a phase buffer
.include circuits/buffer.sp
.include circuits/divider.sp

.param fclk=800e6
.param p0_bit=0 p1_bit=0 p2_bit=0
.param en_time=5n

* Swing the ring nodes over 0.78 of VDD, near the VREG of the band that the 600 MHz search chooses.
.param vring={0.78*vdd}

* power the divider from its own source
Vdd vdd 0 {vdd}
Vdd_div vdd_div 0 {vdd}

* drive ring nodes N0 and N4 through 2 kohm
Vn0 n0_src 0 SIN({vring/2} {vring/2} {fclk} 0 0 0)
Vn4 n4_src 0 SIN({vring/2} {vring/2} {fclk} 0 0 180)
Rn0 n0_src n0 2k
Rn4 n4_src n4 2k

* phase buffer 0 drives CLK and the phase load
Xphase n0 n4 clk vdd 0 buffer
Vload load_supply 0 {vdd}
Xload load_out clk load_supply 0 sg13g2_buf_8
XCwire clk 0 cparasitic c=50f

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

* Start from zero with uic, because the operating point of the held latch chain costs more than the
* transient. EN stays low for 5 ns, long enough for the buffer bias and the latch resets.
.options method=trap reltol=1e-3

.control
set noaskquit
compose frequencies values 800e6 1000e6 1200e6 1400e6 1600e6
let f_count = length(frequencies)
let best_mhz = vector(5)*0
let first_fail_mhz = vector(5)*0
let failures = 0
save v(clk) v(fb) v(vdd)

* create the loop vectors before the first analysis, so that destroy all leaves them
let passed = 0
let retry = 0
let f_index = 0
let count_a = 0
let count_b = 0
let swing_pct = 0

* step the clock up for each N until the count breaks
* The steps are 200 MHz apart to save runs, and the frequency 100 MHz under the first failure is tried last.
let code = 0
while code < 5
  let n_set = 8 + code
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4)
  alterparam p0_bit = $&b0
  alterparam p1_bit = $&b1
  alterparam p2_bit = $&b2
  let f_index = 0
  let retry = 0
  while f_index < f_count
    let f_now = frequencies[f_index]
    if retry = 1
      let f_now = frequencies[f_index] - 100e6
    end
    let period = 1/f_now
    let f_mhz = f_now/1e6
    alterparam fclk = $&f_now
    reset
    let t_stop = 5n + (12 + 2.2*n_set)*period
    let t_max = period/50
    echo "divider_margin: $&f_mhz MHz, N $&n_set"
    tran 10p $&t_stop 0 $&t_max uic

    let v_half = v(vdd)[0]/2
    let t_fb1 = -1
    let t_fb2 = -1
    let t_fb3 = -1
    meas tran t_fb1 when v(fb)=$&v_half rise=1
    meas tran t_fb2 when v(fb)=$&v_half rise=2
    meas tran t_fb3 when v(fb)=$&v_half rise=3
    let clk_low = 0
    let clk_high = 0
    meas tran clk_low min v(clk) from=5n to=$&t_stop
    meas tran clk_high max v(clk) from=5n to=$&t_stop
    let swing_pct = (clk_high - clk_low)/v(vdd)[0]*100
    let passed = 0
    if t_fb1 < 0 or t_fb2 < 0 or t_fb3 < 0
      echo "divider_margin: FB did not rise three times, CLK swing $&swing_pct percent of VDD"
    else
      let count_a = (t_fb2 - t_fb1)/period
      let count_b = (t_fb3 - t_fb2)/period
      echo "divider_margin: periods of $&count_a and $&count_b CLK cycles, CLK swing $&swing_pct percent of VDD"
      if abs(count_a - n_set) < 0.05 and abs(count_b - n_set) < 0.05
        let passed = 1
        let best_mhz[code] = f_mhz
      end
    end
    destroy all

    * go on, try 100 MHz lower once, or stop
    if retry = 1
      if passed = 1
        let first_fail_mhz[code] = f_mhz + 100
      else
        let first_fail_mhz[code] = f_mhz
      end
      let retry = 0
      let f_index = f_count
    else
      if passed = 1
        let f_index = f_index + 1
      else
        let first_fail_mhz[code] = f_mhz
        if f_index > 0
          let retry = 1
        else
          let f_index = f_count
        end
      end
    end
  end
  let code = code + 1
end

* print the results
* A first failure of 0 means that every frequency of the sweep counted right.
let worst_mhz = best_mhz[0]
let code = 0
while code < 5
  let n_set = 8 + code
  let best_now = best_mhz[code]
  let fail_now = first_fail_mhz[code]
  echo "divider_max_clk_mhz_n$&n_set = $&best_now"
  echo "divider_first_fail_mhz_n$&n_set = $&fail_now"
  if best_now < worst_mhz
    let worst_mhz = best_now
  end
  if best_now = 0
    let failures = failures + 1
  end
  let code = code + 1
end
echo "divider_max_clk_mhz = $&worst_mhz"
echo "divider_margin_failures = $&failures"
if failures > 0
  quit 1
end
.endc

.end
