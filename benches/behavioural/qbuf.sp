.subckt qbuf VDD VSS INP INN OUT

bin lin VSS v=0.5*(1+tanh(v(INP,INN)/0.05))

* delay ramp, 15 ps to mid swing
cramp ramp VSS 1f
bramp VSS ramp i=33.33u*(2*v(lin,VSS)-1)
+ -50u*(100*v(ramp,VSS)-100+sqrt((100*v(ramp,VSS)-100)^2+0.04))
+ +50u*(-100*v(ramp,VSS)+sqrt((100*v(ramp,VSS))^2+0.04))

* output edges near 13 ps, 100 ohm into the 20 fF load
bsharp edge VSS v=0.5*(1+tanh((v(ramp,VSS)-0.5)/0.2)/tanh(0.5/0.2))
bo out_drive VSS v=v(VDD,VSS)*v(edge,VSS)
ro out_drive OUT 100

.ends
