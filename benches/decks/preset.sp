* VCTRL preset and its release
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}}
{{sources}}
Ven en_drive 0 dc 0 pwl(0 0)
Ren en_drive en {{source_ohms}}
Vpreset preset_drive 0 dc {{vdd}} pwl(0 {{vdd}})
Rpreset preset_drive preset {{source_ohms}}
Vpsel0 psel0_drive 0 pwl(0 {{vdd}} {{preset_at}} {{vdd}} {{preset_edge}} 0)
Rpsel0 psel0_drive psel0 {{source_ohms}}
xpump {{pump_pins}} IREF_PUMP vin VDD 0 charge_pump
{{reference}}
xfilter vin vctrl 0 loop_filter
Cring vctrl 0 {{c_vctrl}}
.options method=trap klu

.control
setplot const
let low = 0
let middle = 0
let high = 0
let start = 0
let preset_tau = 0

* read the three levels
alter vpsel0 dc = {{vdd}}
op
let low = v(vctrl)
alter vpsel0 dc = 0
alter vpsel1 dc = {{vdd}}
op
let high = v(vctrl)
alter vpsel1 dc = 0
op
let middle = v(vctrl)
destroy all

* time the preset from 3/8 to 1/2 of VDD on the zero capacitor
tran {{preset_step}} {{preset_stop}}
let start = v({{node}})[0]
let mark = start + 0.632*(middle - start)
meas tran crossing when v({{node}})=$&mark rise=1
let preset_tau = crossing - {{preset_at}}
destroy all

* open the preset at 1/2 of VDD, PRESET falling on the edge where EN rises
alter @vpsel0[pwl] = [ 0 0 ]
alter @vpreset[pwl] = [ {{preset_falls}} ]
alter @ven[pwl] = [ {{enable_rises}} ]
save v(vctrl)

* Print on a coarser step than the largest time step. With both at 20 ps, ngspice failed with a time step too small
* at the stop time for one value of the ring's capacitance.
tran {{release_print}} {{release_stop}} 0 {{release_step}}
set wr_singlescale
set wr_vecnames
wrdata preset_release.txt v(vctrl)
destroy all
print low middle high start preset_tau
.endc
.end
