Regulator supply rejection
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

* Raise the iteration limits, as the noise bench does for its 125 C operating point.
.options itl1=500 itl6=200
.control
set noaskquit
op
set vdd_value = "$&v(vdd)"
set first = 0.508
set ratio = 1.0218
set exponent = 3.3492
set worst = 1000
set worst_code = -1

* run every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  echo "regulator: supply rejection at code $code"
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

  ac dec 50 10k 100meg
  let rejection = -vdb(vreg)
  foreach spot 100k 1meg 20meg
    let spot_db = 1000
    meas ac spot_db find rejection at=$spot
    if spot_db > 999
      echo "rejection measure failed at $spot, code $code"
      quit 1
    end
    echo rejection_db_at_{$spot}_code{$code} = $&spot_db
  end

  * take the least rejection from 0.1 to 20 MHz
  let inside = (real(frequency) ge 99k) & (real(frequency) le 20.1meg)
  let masked = inside*rejection + (1 - inside)*1000
  let least = vecmin(masked)
  echo "least_rejection_db_code$code = $&least"
  if least < $worst
    set worst = "$&least"
    set worst_code = $code
  end
  destroy all
end
echo "least_rejection_db = $worst"
echo "least_rejection_code = $worst_code"
echo "regulator: done"
.endc
.end
