* regulator at every band code
.include {{header}}
.include {{cells}}
Vdd VDD 0 dc {{vdd}}
{{sources}}
xregulator VDD 0 EN_REG B0 B1 B2 B3 B4 IREF_STRING VREG regulator
{{reference}}

* Each code loads VREG with the resistor that draws the ring current expected there
Rload VREG 0 1k
.options itl1=500 itl6=200
.control
setplot const
{{declared}}
{{codes}}
{{printed}}
.endc
.end
