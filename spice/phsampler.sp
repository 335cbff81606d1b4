.subckt phsampler VDD VSS REFI FBI FBEN CKREF EARLY OUTWIN
.ends
