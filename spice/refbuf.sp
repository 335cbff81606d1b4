.subckt refbuf VDD VSS REF_IN REFP REFN REFT CKREF
.ends
