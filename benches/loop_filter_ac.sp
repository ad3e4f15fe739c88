Loop filter impedance and resistor values

.include circuits/loop_filter.sp
.include circuits/charge_pump.sp
.include circuits/bandgap.sp

* Drive VIN with 1 A of AC current, so v(VIN) reads the impedance in ohms
Iin 0 VIN dc 0 ac 1

* Hold VIN at mid-supply through 1 GOhm for the operating point
Vmiddle middle 0 {vdd/2}
Rhold middle VIN 1G
Xfilter VIN VCTRL 0 loop_filter

* Load VCTRL with the 0.15 pF ring input estimate
XCring VCTRL 0 cap_cmim w=9.98u l=9.98u

* Load VIN with the pump at code 7, both switches idle
Vsupply VDD 0 {vdd}
VHIGH high_source 0 {vdd}
RHIGH high_source HIGH 1k
VLOW low_source 0 0
RLOW low_source LOW 1k
Xpump LOW HIGH LOW HIGH HIGH LOW LOW LOW HIGH HIGH HIGH LOW IREF_PUMP VIN VDD 0 charge_pump

* feed the reference from the bandgap, its string output on a string's resistance
XBG VDD 0 VDD IREF_STRING IREF_PUMP VBG bandgap
XRSTRING IREF_STRING 0 0 rppd w=8u l=1200u b=0

* Copy R1 and R3 alone for their DC values
Vr1 r1_top 0 0.01
XR1 r1_top 0 0 rppd w=2u l=97.234u b=0
Vr3 r3_top 0 0.01
XR3 r3_top 0 0 rppd w=2u l=77.114u b=0

.control
set noaskquit

* Measure the resistors at 10 mV
op
let r1_ohms = -0.01 / i(Vr1)
let r3_ohms = -0.01 / i(Vr3)
echo "r1_ohms = $&r1_ohms"
echo "r3_ohms = $&r3_ohms"

* Sweep the impedance
ac dec 200 10k 1g
let zmag = abs(v(VIN))
let zphase = 180 / pi * cph(v(VIN))
let transfer = abs(v(VCTRL) / v(VIN))
foreach point 0.5e6 2e6 23e6
  meas ac zmag_at_$point find zmag at=$point
  meas ac zphase_at_$point find zphase at=$point
end

* Locate the zero and poles from the phase and the VCTRL transfer
let zphase_shift = zphase + 45
meas ac zero_hz when zphase_shift=0 cross=1
meas ac pole2_hz when zphase_shift=0 cross=2
meas ac pole3_hz when transfer=0.7071 cross=1
.endc
.end
