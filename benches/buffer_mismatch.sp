phase buffer duty cycle and delay spread over mismatch

.include circuits/buffer.sp

.param vreg=0.5 freq=600e6
.options method=trap

VLOAD vload 0 {vdd}
VDDREF vdd 0 {vdd}
VB vb 0 {vdd}

* eight ring nodes, 45 degrees apart
VS0 s0 0 SIN({vreg/2} {vreg/2} {freq} 0 0 0)
VS1 s1 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -45)
VS2 s2 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -90)
VS3 s3 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -135)
VS4 s4 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -180)
VS5 s5 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -225)
VS6 s6 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -270)
VS7 s7 0 SIN({vreg/2} {vreg/2} {freq} 0 0 -315)
RS0 s0 n0 2k
RS1 s1 n1 2k
RS2 s2 n2 2k
RS3 s3 n3 2k
RS4 s4 n4 2k
RS5 s5 n5 2k
RS6 s6 n6 2k
RS7 s7 n7 2k

* one buffer a phase, each loaded like the PLL output
X0 n0 n4 o0 vb 0 buffer
X1 n1 n5 o1 vb 0 buffer
X2 n2 n6 o2 vb 0 buffer
X3 n3 n7 o3 vb 0 buffer
X4 n4 n0 o4 vb 0 buffer
X5 n5 n1 o5 vb 0 buffer
X6 n6 n2 o6 vb 0 buffer
X7 n7 n3 o7 vb 0 buffer
XL0 y0 o0 vload 0 sg13g2_buf_8
XL1 y1 o1 vload 0 sg13g2_buf_8
XL2 y2 o2 vload 0 sg13g2_buf_8
XL3 y3 o3 vload 0 sg13g2_buf_8
XL4 y4 o4 vload 0 sg13g2_buf_8
XL5 y5 o5 vload 0 sg13g2_buf_8
XL6 y6 o6 vload 0 sg13g2_buf_8
XL7 y7 o7 vload 0 sg13g2_buf_8
XCW0 o0 0 cparasitic c=50f
XCW1 o1 0 cparasitic c=50f
XCW2 o2 0 cparasitic c=50f
XCW3 o3 0 cparasitic c=50f
XCW4 o4 0 cparasitic c=50f
XCW5 o5 0 cparasitic c=50f
XCW6 o6 0 cparasitic c=50f
XCW7 o7 0 cparasitic c=50f

.control
let per = 1/600e6
let tst = 4*per
let tstop = 7*per
let tstep = per/200
let nfail = 0

echo "running one mismatch sample"
tran $&tstep $&tstop 0 $&tstep
let vh = v(vdd)[0]/2
let dmin = 1
let dmax = 0
let smin = 100
let smax = 0

foreach k 0 1 2 3 4 5 6 7
  if $k < 4
    let kk = $k + 4
  else
    let kk = $k - 4
  end
  set m = $&kk

  * delay from own input crossing and duty cycle
  let dif = v(n{$k}) - v(n{$m})
  let tin = -1
  let tout = -1
  let tf = -1
  meas tran tin when dif=0 rise=1 td=$&tst
  meas tran tout when v(o{$k})=$&vh rise=1 td=$&tin
  meas tran tf when v(o{$k})=$&vh fall=1 td=$&tout
  if tin < 0 or tout < 0 or tf < 0
    let nfail = nfail + 1
  end
  let dl = tout - tin
  let du = 100*(tf - tout)/per
  let dmin = min(dmin, dl)
  let dmax = max(dmax, dl)
  let smin = min(smin, du)
  let smax = max(smax, du)
end

* spacing error is the spread of the eight delays
let spread = (dmax - dmin)*1e12
echo "mismatch_delay_spread_ps = $&spread"
echo "mismatch_duty_min_pct = $&smin"
echo "mismatch_duty_max_pct = $&smax"
echo "measure_failures = $&nfail"
.endc
.end
