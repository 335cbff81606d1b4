.subckt dcell VDD VSS INP INN OUTP OUTN VCTRL B0 B1 B2 B3 B4
.ends
