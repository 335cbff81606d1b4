* written for tests/test_characterise.py: a netlist whose loop filter is 1 pF at cfac = 1
.subckt other A B
c1 A B {5p*cfac}
.ends other
.subckt lfilt VCTRL VSS
c1 VCTRL VSS {1p*cfac}
.ends lfilt
