phase buffer duty cycle, delay and supply current

.include circuits/buffer.sp

.param vregset=0.5 freq=600e6
.param vreg={vregset > 0 ? vregset : vdd-0.15}
.param per={1/freq}
.options method=trap

VDDREF vdd 0 {vdd}
VLOAD vload 0 {vdd}

* sine ring nodes
VS0 s0 0 SIN({vreg/2} {vreg/2} {freq} 0 0 0)
VS4 s4 0 SIN({vreg/2} {vreg/2} {freq} 0 0 180)
RS0 s0 n0s 2k
RS4 s4 n4s 2k
VB0S vb0s 0 {vdd}
VB4S vb4s 0 {vdd}
X0S n0s n4s o0s vb0s 0 buffer
X4S n4s n0s o4s vb4s 0 buffer
XL0S y0s o0s vload 0 sg13g2_buf_8
XL4S y4s o4s vload 0 sg13g2_buf_8
XCW0S o0s 0 cparasitic c=50f
XCW4S o4s 0 cparasitic c=50f

* trapezoid ring nodes, 150 ps edges
VT0 t0 0 PULSE(0 {vreg} 0 150p 150p {per/2-150p} {per})
VT4 t4 0 PULSE(0 {vreg} {per/2} 150p 150p {per/2-150p} {per})
RT0 t0 n0t 2k
RT4 t4 n4t 2k
VB0T vb0t 0 {vdd}
VB4T vb4t 0 {vdd}
X0T n0t n4t o0t vb0t 0 buffer
X4T n4t n0t o4t vb4t 0 buffer
XL0T y0t o0t vload 0 sg13g2_buf_8
XL4T y4t o4t vload 0 sg13g2_buf_8
XCW0T o0t 0 cparasitic c=50f
XCW4T o4t 0 cparasitic c=50f

.control
let nfail = 0
foreach vr 0.5 0.75 -1
  foreach fr 400e6 600e6
    alterparam vregset = $vr
    alterparam freq = $fr
    reset

    * run nine cycles and measure the last four
    let per = 1/$fr
    let tst = 5*per
    let tstop = 9*per
    let tstep = per/200
    echo "running vreg setting $vr at $fr Hz"
    tran $&tstep $&tstop 0 $&tstep
    let vh = v(vdd)[0]/2
    meas tran vregrun max v(s0) from=$&tst to=$&tstop
    let vrmv = vregrun*1000

    foreach w s t
      foreach p 0 4
        if $p = 0
          set m = 4
        else
          set m = 0
        end

        * time the input crossings and output edges
        let dif = v(n{$p}{$w}) - v(n{$m}{$w})
        let tinr = -1
        let toutr = -1
        let tinf = -1
        let toutf = -1
        let trise = -1
        let tfall = -1
        meas tran tinr when dif=0 rise=1 td=$&tst
        meas tran toutr when v(o{$p}{$w})=$&vh rise=1 td=$&tinr
        meas tran tinf when dif=0 fall=1 td=$&tst
        meas tran toutf when v(o{$p}{$w})=$&vh fall=1 td=$&tinf
        meas tran trise when v(o{$p}{$w})=$&vh rise=1 td=$&tst
        meas tran tfall when v(o{$p}{$w})=$&vh fall=1 td=$&trise
        if tinr < 0 or toutr < 0 or tinf < 0 or toutf < 0 or trise < 0 or tfall < 0
          echo "measure failed for buffer $p, $w, vreg setting $vr, $fr Hz"
          let nfail = nfail + 1
        end

        * report delay and duty cycle
        let dr = (toutr - tinr)*1e12
        let df = (toutf - tinf)*1e12
        let duty = 100*(tfall - trise)/per
        echo "buffer$p $w vreg_mv=$&vrmv f_hz=$fr delay_rise_ps = $&dr"
        echo "buffer$p $w vreg_mv=$&vrmv f_hz=$fr delay_fall_ps = $&df"
        echo "buffer$p $w vreg_mv=$&vrmv f_hz=$fr duty_pct = $&duty"
      end
    end

    * one buffer supply current, load on its own supply
    meas tran ibs avg i(vb0s) from=$&tst to=$&tstop
    meas tran ibt avg i(vb0t) from=$&tst to=$&tstop
    let ius = -ibs*1e6
    let iut = -ibt*1e6
    echo "buffer0 s vreg_mv=$&vrmv f_hz=$fr idd_ua = $&ius"
    echo "buffer0 t vreg_mv=$&vrmv f_hz=$fr idd_ua = $&iut"
  end
end
echo "measure_failures = $&nfail"
.endc
.end
