phase buffer supply current with the ring stopped

.include circuits/buffer.sp

VLOAD vload 0 {vdd}
VDDREF vdd 0 {vdd}
VP sp 0 0
VN sn 0 0
RP sp inp 2k
RN sn inn 2k
VB vb 0 {vdd}
X0 inp inn out vb 0 buffer
XL y out vload 0 sg13g2_buf_8
XCW out 0 cparasitic c=50f

.control
op
let vhigh = v(vdd) - 0.15
set vhs = "$&vhigh"

* equal stopped inputs
foreach lv 0 0.125 0.25 0.375 0.5 0.75 1.0
  alter vp $lv
  alter vn $lv
  op
  let iu = -i(vb)*1e6
  let vo = v(out)
  echo "inp_v=$lv inn_v=$lv static_idd_ua = $&iu out_v = $&vo"
end

* inputs held apart
foreach lv 0.5 $vhs
  alter vp 0
  alter vn $lv
  op
  let iu = -i(vb)*1e6
  let vo = v(out)
  echo "inp_v=0 inn_v=$lv static_idd_ua = $&iu out_v = $&vo"
  alter vp $lv
  alter vn 0
  op
  let iu = -i(vb)*1e6
  let vo = v(out)
  echo "inp_v=$lv inn_v=0 static_idd_ua = $&iu out_v = $&vo"
end

* worst case over every pair of input levels
echo "sweeping both inputs from 0 to $vhs V"
dc vp 0 $vhs 0.025 vn 0 $vhs 0.025
let iu = -i(vb)*1e6
let worst = vecmax(iu)
echo "static_idd_worst_ua = $&worst"
.endc
.end
