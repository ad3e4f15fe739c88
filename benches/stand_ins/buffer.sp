* Phase buffer stand-in, behavioural
.subckt buffer INP INN OUT VDD VSS
Bout drive VSS V=0.5*v(VDD,VSS)*(1+tanh(25*v(INP,INN)))
Rout drive OUT 300
Cinp INP VSS 4f
Cinn INN VSS 4f
.ends buffer
