.subckt refbuf VDD VSS REF_IN REFP REFN REFT CKREF

* input threshold at half supply
bin lin VSS v=0.5*(1+tanh((v(REF_IN,VSS)-0.5*v(VDD,VSS))/0.02))

* delay ramp, 25 ps to mid swing
cramp ramp VSS 1f
bramp VSS ramp i=20u*(2*v(lin,VSS)-1)
+ -50u*(100*v(ramp,VSS)-100+sqrt((100*v(ramp,VSS)-100)^2+0.04))
+ +50u*(-100*v(ramp,VSS)+sqrt((100*v(ramp,VSS))^2+0.04))

* output edges near 16 ps
bsharp edge VSS v=0.5*(1+tanh((v(ramp,VSS)-0.5)/0.15)/tanh(0.5/0.15))
bp refp_drive VSS v=v(VDD,VSS)*v(edge,VSS)
bn refn_drive VSS v=v(VDD,VSS)*(1-v(edge,VSS))
bt reft_drive VSS v=v(VDD,VSS)*v(edge,VSS)
bc ckref_drive VSS v=v(VDD,VSS)*v(edge,VSS)
rp refp_drive REFP 100
rn refn_drive REFN 100
rt reft_drive REFT 100
rc ckref_drive CKREF 100

.ends
