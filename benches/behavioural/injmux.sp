.subckt injmux VDD VSS INP INN FBP FBN SEL SELB OUTP OUTN

* select and data, read at the crossing
bsel select VSS v=0.25*(2+tanh((v(SEL,VSS)-0.5*v(VDD,VSS))/0.02)-tanh((v(SELB,VSS)-0.5*v(VDD,VSS))/0.02))
bdata data VSS v=v(select,VSS)*0.5*(1+tanh(v(INP,INN)/0.05))+(1-v(select,VSS))*0.5*(1+tanh(v(FBP,FBN)/0.05))

* delay ramp, 15 ps to mid swing
cramp ramp VSS 1f
bramp VSS ramp i=33.33u*(2*v(data,VSS)-1)
+ -50u*(100*v(ramp,VSS)-100+sqrt((100*v(ramp,VSS)-100)^2+0.04))
+ +50u*(-100*v(ramp,VSS)+sqrt((100*v(ramp,VSS))^2+0.04))

* outputs
bsharp edge VSS v=0.5*(1+tanh((v(ramp,VSS)-0.5)/0.2)/tanh(0.5/0.2))
bp outp_drive VSS v=v(VDD,VSS)*v(edge,VSS)
bn outn_drive VSS v=v(VDD,VSS)*(1-v(edge,VSS))
rp outp_drive OUTP 100
rn outn_drive OUTN 100

.ends
