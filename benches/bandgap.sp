Bandgap against supply and temperature
.include circuits/bandgap.sp

.options method=trap

* supply the block, EN follows VDD through 100 ohm
VSUPPLY vdd 0 dc {vdd} pwl(0 0 1u {vdd})
VEN en_drive vdd dc 0 pwl(0 0 1 0)
REN en_drive en 100

* load the string output with its stand-in, about 0.5 V at 12.5 uA
VSTR string string_meter dc 0
XRSTR string_meter 0 0 rppd w=1u l=153u b=0

* load the pump output with the pump's reference diode
VPMP pump pump_meter dc 0
XMPD pump_meter pump_meter 0 0 sg13_lv_nmos w=8u l=4u ng=4 as=2.32p ad=2.32p ps=18.32u pd=18.32u

XBG vdd 0 en string pump vbg bandgap

.control
set noaskquit
set failures = 0

* operating point at the corner
echo "bandgap: operating point"
op
set vbg_nominal = "$&v(vbg)"
set string_nominal = "$&i(vstr)"
set pump_nominal = "$&i(vpmp)"
let supply_ua = -i(vsupply)*1e6
let string_ua = $string_nominal*1e6
let pump_ua = $pump_nominal*1e6
let offset_mv = (v(xbg.node_b) - v(xbg.node_a))*1000
echo "vbg = $vbg_nominal"
echo "string_ua = $&string_ua"
echo "pump_ua = $&pump_ua"
echo "supply_ua = $&supply_ua"
echo "input_difference_mv = $&offset_mv"
set corner_vdd = "$&v(vdd)"

* disable
echo "bandgap: EN low"
alter ven dc = -$corner_vdd
op
let off_supply_ua = -i(vsupply)*1e6
let off_string_ua = i(vstr)*1e6
echo "supply_ua_en_low = $&off_supply_ua"
echo "string_ua_en_low = $&off_string_ua"
alter ven dc = 0

* sweep the supply over its range
echo "bandgap: supply sweep 1.14 to 1.26 V"
dc vsupply 1.14 1.26 0.01
let vbg_low = -1
let vbg_high = -1
let string_low = -1
let string_high = -1
let pump_low = -1
let pump_high = -1
meas dc vbg_low find v(vbg) at=1.14
meas dc vbg_high find v(vbg) at=1.26
meas dc string_low find i(vstr) at=1.14
meas dc string_high find i(vstr) at=1.26
meas dc pump_low find i(vpmp) at=1.14
meas dc pump_high find i(vpmp) at=1.26
if vbg_low < 0 | vbg_high < 0 | string_low < 0 | string_high < 0 | pump_low < 0 | pump_high < 0
  echo "supply sweep measure failed"
  set failures = 1
end
let vbg_line = (vbg_high - vbg_low)/0.12*1000
let string_line = (string_high - string_low)/0.12/$string_nominal*100
let pump_line = (pump_high - pump_low)/0.12/$pump_nominal*100
echo "vbg_1v14 = $&vbg_low"
echo "vbg_1v26 = $&vbg_high"
echo "vbg_line_mv_per_v = $&vbg_line"
echo "string_line_pct_per_v = $&string_line"
echo "pump_line_pct_per_v = $&pump_line"
destroy all

* supply rejection to VBG
echo "bandgap: supply rejection"
alter vsupply ac = 1
ac dec 20 10k 100meg
let gain_100k = 1000
let gain_1m = 1000
let gain_20m = 1000
meas ac gain_100k find vdb(vbg) at=100k
meas ac gain_1m find vdb(vbg) at=1meg
meas ac gain_20m find vdb(vbg) at=20meg
if gain_100k > 999 | gain_1m > 999 | gain_20m > 999
  echo "rejection measure failed"
  set failures = 1
end
let rejection_100k = -gain_100k
let rejection_1m = -gain_1m
let rejection_20m = -gain_20m
echo "rejection_db_100k = $&rejection_100k"
echo "rejection_db_1meg = $&rejection_1m"
echo "rejection_db_20meg = $&rejection_20m"

* The string current's rejection is its relative change over the supply's relative change.
let string_relative = db(i(vstr)*$corner_vdd/$string_nominal)
let string_100k = 1000
let string_1m = 1000
let string_20m = 1000
meas ac string_100k find string_relative at=100k
meas ac string_1m find string_relative at=1meg
meas ac string_20m find string_relative at=20meg
if string_100k > 999 | string_1m > 999 | string_20m > 999
  echo "string rejection measure failed"
  set failures = 1
end
let string_rejection_100k = -string_100k
let string_rejection_1m = -string_1m
let string_rejection_20m = -string_20m
echo "string_rejection_db_100k = $&string_rejection_100k"
echo "string_rejection_db_1meg = $&string_rejection_1m"
echo "string_rejection_db_20meg = $&string_rejection_20m"
alter vsupply ac = 0
destroy all

* start from rest with VDD ramped from 0 in 1 us and in 100 us
foreach ramp 1u 100u
  echo "bandgap: start-up, VDD ramp $ramp"
  let ramp_time = $ramp
  let run_time = ramp_time + 20u
  let step_time = ramp_time/200
  alter @vsupply[pwl] = [ 0 0 $&ramp_time $corner_vdd ]
  tran $&step_time $&run_time 0 $&step_time
  let final_vbg = v(vbg)[length(v(vbg)) - 1]
  let final_string = i(vstr)[length(i(vstr)) - 1]
  let vbg_settled = 0.99*final_vbg
  let started = 0
  if final_vbg > 0.5 & final_vbg > 0.95*$vbg_nominal & final_string > 0.95*$string_nominal
    let started = 1
  end
  let t99 = -1
  let supply_at_t99 = -1
  meas tran t99 when v(vbg)=$&vbg_settled cross=last
  meas tran supply_at_t99 find v(vdd) when v(vbg)=$&vbg_settled cross=last
  if t99 < 0 | supply_at_t99 < 0 | started < 1
    echo "start-up failed or its measure failed"
    set failures = 1
  end
  let t99_us = t99*1e6
  let final_ratio = final_vbg/$vbg_nominal
  echo "started_ramp_$ramp = $&started"
  echo "start_us_ramp_$ramp = $&t99_us"
  echo "start_vdd_ramp_$ramp = $&supply_at_t99"
  echo "vbg_end_over_op_ramp_$ramp = $&final_ratio"
  destroy all
end

* start from EN with the supply up
echo "bandgap: start-up from EN"
alter @vsupply[pwl] = [ 0 $corner_vdd 1 $corner_vdd ]
alter @ven[pwl] = [ 0 -$corner_vdd 1u -$corner_vdd 1.1u 0 ]
tran 5n 21u 0 5n
let final_vbg = v(vbg)[length(v(vbg)) - 1]
let vbg_settled = 0.99*final_vbg
let t99 = -1
meas tran t99 when v(vbg)=$&vbg_settled cross=last
if t99 < 1u | final_vbg < 0.5 | final_vbg < 0.95*$vbg_nominal
  echo "start-up from EN failed or its measure failed"
  set failures = 1
end
let en_start_us = (t99 - 1u)*1e6
echo "start_us_en = $&en_start_us"

* step the temperature at the corner supply, last because it leaves the temperature at 125 C
echo "bandgap: temperature -40 to 125 C"
set temperatures = ( -40 -25 -10 5 20 35 50 65 80 95 110 125 )
set labels = ( m40 m25 m10 5 20 35 50 65 80 95 110 125 )
set vbg_max = 0
set vbg_min = 10
set index = 1
repeat 12
  set temp = $temperatures[$index]
  op
  let reading = v(vbg)
  let string_reading = i(vstr)*1e6
  let pump_reading = i(vpmp)*1e6
  echo "vbg_$labels[$index] = $&reading"
  echo "string_ua_$labels[$index] = $&string_reading"
  echo "pump_ua_$labels[$index] = $&pump_reading"
  if reading > $vbg_max
    set vbg_max = "$&reading"
  end
  if reading < $vbg_min
    set vbg_min = "$&reading"
  end
  if $index = 1
    set string_cold = "$&string_reading"
    set pump_cold = "$&pump_reading"
  end
  if $index = 6
    set string_mid = "$&string_reading"
    set pump_mid = "$&pump_reading"
  end
  set string_hot = "$&string_reading"
  set pump_hot = "$&pump_reading"
  let next = $index + 1
  set index = "$&next"
end
let vbg_span_mv = ($vbg_max - $vbg_min)*1000
let vbg_tc = ($vbg_max - $vbg_min)/$vbg_nominal/165*1e6
let string_tc = ($string_hot - $string_cold)/$string_mid/165*1e6
let pump_tc = ($pump_hot - $pump_cold)/$pump_mid/165*1e6
echo "vbg_span_mv = $&vbg_span_mv"
echo "vbg_tc_ppm_per_k = $&vbg_tc"
echo "string_tc_ppm_per_k = $&string_tc"
echo "pump_tc_ppm_per_k = $&pump_tc"

if $failures > 0
  echo "bandgap: failed"
  quit 1
end
echo "bandgap: done"
.endc
.end
