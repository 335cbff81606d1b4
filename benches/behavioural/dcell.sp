.subckt dcell VDD VSS INP INN OUTP OUTN VCTRL B0 B1 B2 B3 B4

* band code, one unit of load per lsb
bband band VSS v=4.2+1*0.5*(1+tanh((v(B0,VSS)-0.5*v(VDD,VSS))/0.02))
+ +2*0.5*(1+tanh((v(B1,VSS)-0.5*v(VDD,VSS))/0.02))
+ +4*0.5*(1+tanh((v(B2,VSS)-0.5*v(VDD,VSS))/0.02))
+ +8*0.5*(1+tanh((v(B3,VSS)-0.5*v(VDD,VSS))/0.02))
+ +16*0.5*(1+tanh((v(B4,VSS)-0.5*v(VDD,VSS))/0.02))

* cell current rises as vctrl falls
* the 0.943 V offset keeps the delay gain within a few percent over the window
bcurrent current VSS v=250*(v(VDD,VSS)-v(VCTRL,VSS)+0.943)/v(band,VSS)

* delay ramp, 31 ps to mid swing at band 16 and vctrl 0.35 V
bin lin VSS v=0.5*(1+tanh(v(INP,INN)/0.05))
cramp ramp VSS 1f
bramp VSS ramp i=1u*v(current,VSS)*(2*v(lin,VSS)-1)
+ -50u*(100*v(ramp,VSS)-100+sqrt((100*v(ramp,VSS)-100)^2+0.04))
+ +50u*(-100*v(ramp,VSS)+sqrt((100*v(ramp,VSS))^2+0.04))

* outputs
bsharp edge VSS v=0.5*(1+tanh((v(ramp,VSS)-0.5)/0.1)/tanh(0.5/0.1))
bp outp_drive VSS v=v(VDD,VSS)*v(edge,VSS)
bn outn_drive VSS v=v(VDD,VSS)*(1-v(edge,VSS))
rp outp_drive OUTP 100
rn outn_drive OUTN 100

.ends
