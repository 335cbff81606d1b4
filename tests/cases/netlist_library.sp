* written by hand for tests/test_netlist.py: two levels of subcircuits, 13 transistors under "pair"
.subckt inverter VDD VSS A Y
Nn1 Y A VSS VSS nmos_rvt L=20n nfin=2  $ comment with nfin=9
Np1 Y A VDD VDD pmos_rvt L=20n nfin=3
cw1 Y VSS {0.15f*wl}
.ends

.subckt buffer VDD VSS A Y
x1 VDD VSS A M inverter
x2 VDD VSS M Y
+ inverter
* Nn9 commented out
.ends

.subckt pair VDD VSS A B YA YB
xa VDD VSS A YA buffer
xb VDD VSS B YB buffer
Mkit1 YA YB VSS VSS nmos_rvt l=2e-08 nfin=3
Nextra1 YA B VSS VSS nmos_rvt L=20n nfin=1
Nextra2 YB A VSS VSS nmos_rvt L=20n nfin=1
x3 VDD VSS A Z inverter params: nothing=1
.ends
