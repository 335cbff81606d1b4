.subckt lfilt VCTRL VSS
.ends
