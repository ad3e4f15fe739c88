phase buffer input capacitance

.include circuits/buffer.sp

.param vregset=0.5 freq=600e6
.param vreg={vregset > 0 ? vregset : vdd-0.15}
.param per={1/freq}
.options method=trap

VLOAD vload 0 {vdd}
VDDREF vdd 0 {vdd}
VB vb 0 {vdd}

* large-signal drive, 150 ps edges through 2 kOhm
VT0 t0 0 PULSE(0 {vreg} 0 150p 150p {per/2-150p} {per})
VT4 t4 0 PULSE(0 {vreg} {per/2} 150p 150p {per/2-150p} {per})
RT0 t0 inp 2k
RT4 t4 inn 2k
X0 inp inn out vb 0 buffer
XL y out vload 0 sg13g2_buf_8
XCW out 0 cparasitic c=50f

* small-signal drive at a fixed bias
VAP ap 0 0 ac 1
VAN an 0 0
X1 ap an outac vb 0 buffer
XL1 y1 outac vload 0 sg13g2_buf_8
XCW1 outac 0 cparasitic c=50f

.control
let worst = 0
foreach vr 0.5 -1
  alterparam vregset = $vr
  reset

  * charge per edge on each pin over one cycle
  echo "running large-signal edges, vreg setting $vr"
  tran 2p 7n 0 2p
  meas tran vtop max v(t0) from=0 to=7n
  let t1 = 3/600e6 - 20p
  let t2 = t1 + 0.5/600e6
  let t3 = t2 + 0.5/600e6
  let qp = 1
  let qn = 1
  meas tran qp integ i(vt0) from=$&t1 to=$&t2
  meas tran qn integ i(vt4) from=$&t2 to=$&t3
  let cp = -qp/vtop*1e15
  let cn = -qn/vtop*1e15
  let vmv = vtop*1000
  echo "vreg_mv=$&vmv cin_inp_edge_ff = $&cp"
  echo "vreg_mv=$&vmv cin_inn_edge_ff = $&cn"
  if cp > worst
    let worst = cp
  end
  if cn > worst
    let worst = cn
  end
end

* small-signal capacitance of INP against bias
echo "running small-signal sweep"
foreach bp 0 0.25 0.5 1.0
  foreach bn 0 0.25 0.5 1.0
    alter vap dc = $bp
    alter van dc = $bn
    ac lin 1 100e6 100e6
    let cs = -imag(i(vap))/(2*pi*100e6)*1e15
    echo "inp_v=$bp inn_v=$bn cin_small_ff = $&cs"
    if cs > worst
      let worst = cs
    end
    destroy
  end
end
echo "cin_worst_ff = $&worst"
.endc
.end
