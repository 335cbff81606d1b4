.subckt bias VDD VSS CKREF BIAS_EN IBIAS VMID VLO VHI

* ladder
* Taps sit at 0.25/0.7, 0.5 and 0.45/0.7 of VDD, so VLO and VHI are 0.25 V from the rails only at 0.7 V.
r1 VDD VHI {10k*rfac}
r2 VHI VMID {4k*rfac}
r3 VMID VLO {4k*rfac}
r4 VLO ladderlow {10k*rfac}
Nladderen ladderlow BIAS_EN VSS VSS nmos_slvt L=20n nfin=40 $ 3 mV drop at 25 uA
cmid VMID VSS {200f*cfac}

* switched capacitor
* Sized above 10 uA / (VMID * 400 MHz) because the switches leave the charge 3% short. It tracks the filter capacitor through cfac.
Nmirror sense IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ copy of pump reference
csense sense VSS {1p*cfac}
Ncharge sense CKREF swcap VDD pmos_slvt L=20n nfin=8 $ settles in a half cycle
Ndischarge swcap CKREF VSS VSS nmos_slvt L=20n nfin=4 $ settles in a half cycle
csw swcap VSS {74f*cfac}

* servo
Nin1 servo1 VMID tail VSS nmos_slvt L=40n nfin=4 $ noninverting input
Nin2 gate sense tail VSS nmos_slvt L=40n nfin=4 $ matches nin1
Nload1 servo1 servo1 VDD VDD pmos_slvt L=40n nfin=2 $ mirror load
Nload2 gate servo1 VDD VDD pmos_slvt L=40n nfin=2 $ mirror load
Ntail tail BIAS_EN VSS VSS nmos_rvt L=40n nfin=1 $ tail and enable in one
* The zero cancels the sense pole to avoid ringing on enable.
rzero gate gatezero {50k*rfac}
cgate gatezero VSS {500f*cfac}

* output sink
Nout IBIAS gate outen VSS nmos_lvt L=40n nfin=4 $ gate near mid rail
Noutsw outen BIAS_EN VSS VSS nmos_lvt L=20n nfin=4 $ cuts IBIAS when disabled

* wiring
cw_ladderlow ladderlow VSS {0.15f*wl}
cw_sense sense VSS {0.15f*wl}
cw_swcap swcap VSS {0.15f*wl}
cw_servo1 servo1 VSS {0.15f*wl}
cw_tail tail VSS {0.15f*wl}
cw_gate gate VSS {0.15f*wl}
cw_gatezero gatezero VSS {0.15f*wl}
cw_outen outen VSS {0.15f*wl}
.ends
