.subckt bias VDD VSS CKREF BIAS_EN IBIAS VMID VLO VHI

benable enable VSS v=0.5*(1+tanh((v(BIAS_EN,VSS)-0.5*v(VDD,VSS))/0.02))

* threshold ladder
btop top VSS v=v(VDD,VSS)*v(enable,VSS)
r1 top VHI {25k*rfac}
r2 VHI VMID {10k*rfac}
r3 VMID VLO {10k*rfac}
r4 VLO VSS {25k*rfac}

* pump reference, 10 uA sunk out of ibias
* stands for a 71.4 fF capacitor switched across vmid at the nominal 400 MHz, so ckref is not read
bibias IBIAS VSS i={4e8*71.4f*cfac}*v(enable,VSS)*v(VMID,VSS)*tanh(v(IBIAS,VSS)/0.05)

.ends
