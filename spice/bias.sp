.subckt bias VDD VSS CKREF BIAS_EN IBIAS VMID VLO VHI
.ends
