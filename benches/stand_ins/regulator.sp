* Band regulator stand-in, behavioural

* Taps about 2.4 percent apart from 0.5 V, filtered by 20 ns.
.subckt regulator VDD VSS EN B0 B1 B2 B3 B4 IREF VREG
Riref IREF VSS 40k
Bcode code VSS V=(v(B0)>0.6)+2*(v(B1)>0.6)+4*(v(B2)>0.6)+8*(v(B3)>0.6)+16*(v(B4)>0.6)
Rcode code VSS 1meg
Btarget target VSS V=(v(EN)>0.6)*min(0.5*pow(1.0245,v(code)),v(VDD,VSS)-0.15)
Rfilter target filtered 20k
Cfilter filtered VSS 1p
Bout VREG VSS V=v(filtered)
.ends regulator
