Top of the range on the ring alone, phase nodes loaded as in the PLL

.include circuits/buffer.sp
.include circuits/divider.sp

* VREG at the regulator's highest output and VCTRL at the bottom of its window
* The bandgap sets code 31 at 0.99 V, and the pass device needs 0.15 V below VDD at the low supply.
.param vreg_level={min(vdd-0.15, 0.99)}
VDD VDD 0 {vdd}
VVREG vreg_source 0 {vreg_level}
RVREG vreg_source VREG 2
VVCTRL vctrl_source 0 0.3
RVCTRL vctrl_source VCTRL 100

* Logic levels of the divider through 1 kOhm, held in reset
VLOW low_source 0 0
RP0 low_source P0 1k
RP1 low_source P1 1k
RP2 low_source P2 1k
REN low_source EN_DIV 1k

* Ring with its buffers
XRING VREG 0 VCTRL N0 N1 N2 N3 N4 N5 N6 N7 ring
Xbuffer0 N0 N4 PH0 VDD 0 buffer
Xbuffer1 N1 N5 PH1 VDD 0 buffer
Xbuffer2 N2 N6 PH2 VDD 0 buffer
Xbuffer3 N3 N7 PH3 VDD 0 buffer
Xbuffer4 N4 N0 PH4 VDD 0 buffer
Xbuffer5 N5 N1 PH5 VDD 0 buffer
Xbuffer6 N6 N2 PH6 VDD 0 buffer
Xbuffer7 N7 N3 PH7 VDD 0 buffer

* Divider on PH0 and its dummy inputs on the other phases
Xdivider PH0 P0 P1 P2 EN_DIV FB VDD 0 divider
Xdummy1 dummy1 PH1 VDD 0 sg13g2_inv_1
Xdummy2 dummy2 PH2 VDD 0 sg13g2_inv_1
Xdummy3 dummy3 PH3 VDD 0 sg13g2_inv_1
Xdummy4 dummy4 PH4 VDD 0 sg13g2_inv_1
Xdummy5 dummy5 PH5 VDD 0 sg13g2_inv_1
Xdummy6 dummy6 PH6 VDD 0 sg13g2_inv_1
Xdummy7 dummy7 PH7 VDD 0 sg13g2_inv_1

* Phase loads, a buf_8 input and 50 fF of wire on each output
VLOAD load_supply 0 {vdd}
Xload0 load0 PH0 load_supply 0 sg13g2_buf_8
Xload1 load1 PH1 load_supply 0 sg13g2_buf_8
Xload2 load2 PH2 load_supply 0 sg13g2_buf_8
Xload3 load3 PH3 load_supply 0 sg13g2_buf_8
Xload4 load4 PH4 load_supply 0 sg13g2_buf_8
Xload5 load5 PH5 load_supply 0 sg13g2_buf_8
Xload6 load6 PH6 load_supply 0 sg13g2_buf_8
Xload7 load7 PH7 load_supply 0 sg13g2_buf_8
XCwire0 PH0 0 cparasitic c=50f
XCwire1 PH1 0 cparasitic c=50f
XCwire2 PH2 0 cparasitic c=50f
XCwire3 PH3 0 cparasitic c=50f
XCwire4 PH4 0 cparasitic c=50f
XCwire5 PH5 0 cparasitic c=50f
XCwire6 PH6 0 cparasitic c=50f
XCwire7 PH7 0 cparasitic c=50f

* Start with both cores in their running pattern, core B a quarter period late
.ic v(N0)={0.085*vreg_level} v(N4)={0.54*vreg_level} v(N2)={0.54*vreg_level} v(N6)={0.085*vreg_level}
+ v(N1)={0.085*vreg_level} v(N5)={0.54*vreg_level} v(N3)={0.54*vreg_level} v(N7)={0.085*vreg_level}

.options method=trap klu

.control
set noaskquit
let failures = 0

* Run 50 ns at an 8 ps ceiling, then count 20 whole cycles after 20 ns
* The ceiling gives 50 steps a cycle up to 2.5 GHz; the check below fails a faster ring.
* At the slow corner each period is within 2e-4 of the settled one from 10 ns on and within 1e-5 from 20 ns, and the
* figures counted from 20 ns match those counted from 40 ns to 1e-5 (the slow deck of the CI run of 2cfa204, run to
* 70 ns by hand with its waveform written). The 30 ns window holds 20 cycles down to about 700 MHz.
* Start from the held levels without an operating point (uic). With the phase nodes held, the
* extracted ring's operating point fails gmin and source stepping at typical and fast, and the
* transient operating point that follows had not ended after 20 minutes.
save v(n0) v(n1) v(n4) v(n5)
tran 8p 50n 0 8p uic
let d04 = v(n0) - v(n4)
let d15 = v(n1) - v(n5)
let period = 0
meas tran period trig d04 val=0 rise=1 from=20n targ d04 val=0 rise=21 from=20n
let t_a = 0
let t_b = 0
meas tran t_a when d04=0 rise=1 from=20n
meas tran t_b when d15=0 rise=1 from=$&t_a
meas tran swing_high max v(n0) from=20n
meas tran swing_low min v(n0) from=20n
let swing = swing_high - swing_low
let high_mhz = 0
let core_b_deg = -1
let steps = 0
if period > 0
  let high_mhz = 20 / period / 1e6
  let core_b_deg = 360 * (t_b - t_a) / (period / 20)
  let steps = period / 20 / 8p
else
  echo "ring_top: the period measure failed"
  let failures = failures + 1
end
if steps < 50
  echo "ring_top: fewer than 50 steps a cycle"
  let failures = failures + 1
end
if swing < 0.2
  echo "ring_top: the swing is under 0.2 V"
  let failures = failures + 1
end
if abs(core_b_deg - 45) > 10
  echo "ring_top: core B is not 45 degrees after core A"
  let failures = failures + 1
end
echo "steps_per_cycle = $&steps"
echo "swing_v = $&swing"
echo "core_b_deg = $&core_b_deg"
echo "failures = $&failures"
if failures = 0
  echo "high_mhz = $&high_mhz"
end
.endc

.end
