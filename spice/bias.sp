.subckt bias VDD VSS CKREF BIAS_EN IBIAS VMID VLO VHI

* ladder
* Taps sit at 10/28, 14/28 and 18/28 of VDD, so VLO and VHI are 0.25 V from the rails only at 0.7 V.
r1 VDD VHI {10k*rfac}
r2 VHI VMID {4k*rfac}
r3 VMID VLO {4k*rfac}
r4 VLO ladderlow {10k*rfac}
Nladderen ladderlow BIAS_EN VSS VSS nmos_slvt L=20n nfin=40 $ 3 mV drop at 25 uA
cmid VMID VSS {200f*cfac}

* switched capacitor
* csw is charged from the sense node once a cycle and emptied in the other half. The current that
* keeps the sample at VMID is f*csw*VMID less the share with csense, about 10 uA, and it tracks the
* filter capacitor through cfac.
Nmirror sense IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ copy of pump reference
csense sense VSS {500f*cfac} $ 6x csw, ramp of 50 mV a cycle
Ncharge sense CKREF swcap VDD pmos_slvt L=20n nfin=8 $ settles in a half cycle
Ndischarge swcap CKREF VSS VSS nmos_slvt L=20n nfin=4 $ settles in a half cycle
csw swcap VSS {85f*cfac}
* The bleeder is the DC path of the sense node while CKREF stands still (operating point, -40 C).
rbleed sense VSS {3.3meg*rfac} $ 1% of the current

* sample and hold
* The servo reads the top of each ramp, sampled while CKREF is high and passed on while it is low,
* so the sense ramp never reaches the output and IBIAS stays flat within the cycle.
Nsample sense CKREF hold1 VSS nmos_slvt L=20n nfin=4 $ follows the ramp within the half cycle
chold1 hold1 VSS {100f*cfac}
Ntransfer hold1 CKREF hold2 VDD pmos_slvt L=20n nfin=1 $ small, little clock feedthrough
chold2 hold2 VSS {50f*cfac} $ takes 2/3 of each new sample
rhold hold2 sense {20meg*rfac} $ DC path, 1 nA against a 50 mV ramp

* servo reference
* The servo has a divider of its own at the ladder's ratio. The pump's preset pours the filter's
* charge into VMID for up to 130 ns at ss at -40 C, and a servo on VMID carried that into IBIAS.
r5 VDD sref {28k*rfac}
r6 sref srefl {28k*rfac}
Nsrefen srefl BIAS_EN VSS VSS nmos_slvt L=20n nfin=20 $ same drop as the ladder switch
csref sref VSS {200f*cfac}

* servo
Nin1 servo1 sref tail VSS nmos_slvt L=40n nfin=4 $ noninverting input
Nin2 gate hold2 tail VSS nmos_slvt L=40n nfin=4 $ matches nin1
Nload1 servo1 servo1 VDD VDD pmos_slvt L=40n nfin=2 $ mirror load
Nload2 gate servo1 VDD VDD pmos_slvt L=40n nfin=2 $ mirror load
Ntail tail BIAS_EN VSS VSS nmos_rvt L=200n nfin=1 $ tail and enable in one, 4 uA keeps the loop near 25 MHz
* The zero cancels the sense pole, both near 10 MHz. The loop samples once a cycle, so its
* crossover stays a decade below the reference rate.
rzero gate gatezero {50k*rfac}
cgate gatezero VSS {300f*cfac}

* output sink
Nout IBIAS gate outdeg VSS nmos_lvt L=40n nfin=4 $ gate near mid rail
rdeg outdeg outen {20k*rfac} $ cuts the loop gain 4x and the start-up current to 16 uA
Noutsw outen BIAS_EN VSS VSS nmos_lvt L=20n nfin=4 $ cuts IBIAS when disabled

* wiring
cw_ladderlow ladderlow VSS {0.15f*wl}
cw_sense sense VSS {0.15f*wl}
cw_swcap swcap VSS {0.15f*wl}
cw_hold1 hold1 VSS {0.15f*wl}
cw_hold2 hold2 VSS {0.15f*wl}
cw_sref sref VSS {0.15f*wl}
cw_srefl srefl VSS {0.15f*wl}
cw_servo1 servo1 VSS {0.15f*wl}
cw_tail tail VSS {0.15f*wl}
cw_gate gate VSS {0.15f*wl}
cw_gatezero gatezero VSS {0.15f*wl}
cw_outdeg outdeg VSS {0.15f*wl}
cw_outen outen VSS {0.15f*wl}
.ends
