.subckt lfilt VCTRL VSS
c1 VCTRL VSS {1p*cfac}
.ends
