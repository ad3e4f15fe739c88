* Charge pump stand-in, behavioural

* UP sinks and DN sources 6.25 uA times (code + 1); PRESET pulls to 3/8, 1/2 or 5/8 of VDD.
.subckt charge_pump UP UPB DN DNB EN PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF VOUT VDD VSS
Riref IREF VSS 20k
Bcurrent icp VSS V=6.25e-6*(1+(v(I0)>0.6)+2*(v(I1)>0.6)+4*(v(I2)>0.6)+8*(v(I3)>0.6))
Ricp icp VSS 1meg
Bpump VSS VOUT I=v(icp)*(v(EN)>0.6)*(0.5*(1+tanh(20*(v(DN)-0.6)))-0.5*(1+tanh(20*(v(UP)-0.6))))
Blevel level VSS V=v(VDD,VSS)*((v(PSEL0)>0.6) ? 0.375 : ((v(PSEL1)>0.6) ? 0.625 : 0.5))
Rlevel level VSS 1meg
Bpreset VSS VOUT I=(v(PRESET)>0.6)*(v(level)-v(VOUT))/1k
.ends charge_pump
