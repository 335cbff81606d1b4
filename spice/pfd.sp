.subckt pfd VDD VSS REFI FBI FBEN UP UPB DN DNB
.ends
