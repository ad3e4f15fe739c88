* regulator alone, loaded by the running ring current of each band code
{{includes}}
Vss VSS 0 dc 0
Vdd VDD 0 dc {{vdd}}
{{sources}}
{{regulator}}
Iload VREG 0 dc 0

* KLU lost the bandgap's operating point at some codes and went on from a wrong one, so the default
* solver is kept here
.control
setplot const
let load = 0
let other = 0
{{declared}}
{{codes}}
.endc
.end
