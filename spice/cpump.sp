.subckt cpump VDD VSS UP UPB DN DNB WIDE PUMP_EN PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VMID VCTRL
.ends
