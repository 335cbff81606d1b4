.subckt div8 VDD VSS CKP CKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3
.ends
