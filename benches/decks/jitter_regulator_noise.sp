* regulator output noise at the band
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}} ac 1
{{sources}}
xregulator VDD 0 EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator
{{reference}}

* The ring is a noiseless resistor of its incremental supply resistance, returned to the level at which it
* draws the ring's mean current, so the regulator sees the running ring's bias and the load on its loop
Vreturn return 0 dc {{return_level}}
Rload VREG return {{ohms}} noisy=0
.options itl1=500 itl6=200
.control
op
let vreg_dc = v(VREG)
print vreg_dc
noise v(VREG) vdd dec 10 1k 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata {{data}} onoise_spectrum
.endc
.end
