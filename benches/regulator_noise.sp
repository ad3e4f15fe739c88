Regulator output noise
.include circuits/regulator.sp
.include circuits/bandgap.sp

* supply the block
VSUPPLY vdd 0 dc {vdd} ac 1
VEN en_drive 0 dc {vdd}
REN en_drive en 100

* drive the code lines through 100 ohm
VB0 b0_drive 0 dc 0
VB1 b1_drive 0 dc 0
VB2 b2_drive 0 dc 0
VB3 b3_drive 0 dc 0
VB4 b4_drive 0 dc 0
RB0 b0_drive b0 100
RB1 b1_drive b1 100
RB2 b2_drive b2 100
RB3 b3_drive b3 100
RB4 b4_drive b4 100

* feed the string from the bandgap, whose pump output sees a resistor near the pump's diode voltage
XBG vdd 0 en iref_string iref_pump vbg bandgap
XRPUMP iref_pump 0 0 rppd w=1u l=80u b=0
XREG vdd 0 en b0 b1 b2 b3 b4 iref_string vreg regulator

* load with the ring resistor, resized for each code
RLOAD vreg 0 1k

* Raise the iteration limits, because the 125 C operating point failed to converge with the defaults.
.options itl1=500 itl6=200
.control
set noaskquit
op
set vdd_value = "$&v(vdd)"
set first = 0.508
set ratio = 1.0218
set exponent = 3.3492

* Run codes 0, 16 and 31 with the default solver, because KLU gives wrong .noise results.
foreach code 0 16 31
  echo "regulator: noise at code $code"
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alter vb0 dc = $&b0*$vdd_value
  alter vb1 dc = $&b1*$vdd_value
  alter vb2 dc = $&b2*$vdd_value
  alter vb3 dc = $&b3*$vdd_value
  alter vb4 dc = $&b4*$vdd_value
  let target = $first*$ratio^$code
  let load = target/(0.5m*(target/0.5)^$exponent)
  alter rload = $&load

  op
  noise v(vreg) vsupply dec 50 100k 25meg
  let band_average_nv = onoise_total/sqrt(25meg - 100k)*1e9
  echo "noise_band_average_nv_code$code = $&band_average_nv"
  setplot previous
  foreach spot 100k 300k 1meg 3meg 10meg
    let near = abs(frequency/$spot - 1) lt 10m
    let spot_nv = vecmax(near*onoise_spectrum)*1e9
    echo noise_nv_at_{$spot}_code{$code} = $&spot_nv
  end
  let peak_nv = vecmax(onoise_spectrum)*1e9
  let above = onoise_spectrum gt 12n
  let crossing_mhz = vecmax(above*frequency)/1meg
  echo "noise_peak_nv_code$code = $&peak_nv"
  echo "noise_above_12nv_up_to_mhz_code$code = $&crossing_mhz"
end
echo "regulator: done"
.endc
.end
