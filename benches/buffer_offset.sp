phase buffer input offset over mismatch

.include circuits/buffer.sp

.param vcm=0.45

VLOAD vload 0 {vdd}
VB vb 0 {vdd}
VP sp 0 {vcm}
VN sn 0 {vcm}
RP sp inp 2k
RN sn inn 2k

* eight buffers on one input pair, each loaded like the PLL output
X0 inp inn o0 vb 0 buffer
X1 inp inn o1 vb 0 buffer
X2 inp inn o2 vb 0 buffer
X3 inp inn o3 vb 0 buffer
X4 inp inn o4 vb 0 buffer
X5 inp inn o5 vb 0 buffer
X6 inp inn o6 vb 0 buffer
X7 inp inn o7 vb 0 buffer
XL0 y0 o0 vload 0 sg13g2_buf_8
XL1 y1 o1 vload 0 sg13g2_buf_8
XL2 y2 o2 vload 0 sg13g2_buf_8
XL3 y3 o3 vload 0 sg13g2_buf_8
XL4 y4 o4 vload 0 sg13g2_buf_8
XL5 y5 o5 vload 0 sg13g2_buf_8
XL6 y6 o6 vload 0 sg13g2_buf_8
XL7 y7 o7 vload 0 sg13g2_buf_8

.control
let nfail = 0
let vh = 0
foreach cm 0.25 0.45
  alterparam vcm = $cm
  reset
  op
  let vh = v(vb)/2
  let lo = $cm - 0.15
  let hi = $cm + 0.15

  * sweep INP through INN and find where each output crosses mid-rail
  echo "sweeping INP around INN at $cm V"
  dc vp $&lo $&hi 0.0005
  let sum = 0
  let sumsq = 0
  foreach k 0 1 2 3 4 5 6 7
    let vx = -1
    meas dc vx when v(o{$k})=$&vh rise=1
    if vx < 0
      echo "measure failed for buffer $k at $cm V"
      let nfail = nfail + 1
    end
    let vos = (vx - $cm)*1000
    echo "buffer $k at $cm V"
    echo "offset_mv = $&vos"
    let sum = sum + vos
    let sumsq = sumsq + vos*vos
  end
  let mean = sum/8
  let sd = sqrt(sumsq/8 - mean*mean)
  echo "spread of eight buffers at $cm V"
  echo "offset_spread_mv = $&sd"
  destroy all
end
echo "measure_failures = $&nfail"
.endc
.end
