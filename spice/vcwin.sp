.subckt vcwin VDD VSS VCTRL VLO VHI CKREF VCLO VCHI
.ends
