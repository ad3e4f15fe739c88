* Ring stand-in, behavioural

* Quadrature oscillator with amplitude control; Nk lags N0 by 45 degrees times k.
.subckt ring VREG VSS VCTRL N0 N1 N2 N3 N4 N5 N6 N7
.param f_centre=600e6 v_centre=0.8 gain=0.4
Bfreq freq VSS V={f_centre}*(v(VREG,VSS)/{v_centre})*(1-{gain}*(v(VCTRL,VSS)-0.6))
Rfreq freq VSS 1meg

* quadrature state, scaled by 1 pF
Cx x VSS 1p
Cy y VSS 1p
Bx VSS x I=1p*(-6.2832*v(freq)*v(y)+1e9*v(x)*(1-v(x)*v(x)-v(y)*v(y)))
By VSS y I=1p*(6.2832*v(freq)*v(x)+1e9*v(y)*(1-v(x)*v(x)-v(y)*v(y)))
.ic v(x)=1 v(y)=0

* phase outputs
B0 N0 VSS V=0.5*v(VREG,VSS)*(1+tanh(3*v(x)))
B1 N1 VSS V=0.5*v(VREG,VSS)*(1+tanh(3*(0.7071*v(x)+0.7071*v(y))))
B2 N2 VSS V=0.5*v(VREG,VSS)*(1+tanh(3*v(y)))
B3 N3 VSS V=0.5*v(VREG,VSS)*(1+tanh(3*(-0.7071*v(x)+0.7071*v(y))))
B4 N4 VSS V=0.5*v(VREG,VSS)*(1-tanh(3*v(x)))
B5 N5 VSS V=0.5*v(VREG,VSS)*(1-tanh(3*(0.7071*v(x)+0.7071*v(y))))
B6 N6 VSS V=0.5*v(VREG,VSS)*(1-tanh(3*v(y)))
B7 N7 VSS V=0.5*v(VREG,VSS)*(1-tanh(3*(-0.7071*v(x)+0.7071*v(y))))

* supply draw
Rload VREG VSS 200
Cin VCTRL VSS 0.15p
.ends ring
