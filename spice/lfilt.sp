.subckt lfilt VCTRL VSS
* 1.8 pF: the delay cell's gain is 2.6 to 3.3 GHz/V where the loop locks, not the plan's 2 GHz/V, and the
* pump gives about 1.25 Icp per ps of phase error; with 1 pF the narrow bandwidth was 18 to 21 MHz at tt
* and ff against 5 to 15 MHz (model bench), and 1.8 pF puts it near the middle at every corner
c1 VCTRL VSS {1.8p*cfac}
.ends
