.subckt heimux_analog VDD VSS REF_IN BAND0 BAND1 BAND2 BAND3 BAND4
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 WIDE PUMP_EN PRESET INJ_EN ALIGN BIAS_EN
+ CK0 CK90 CK180 CK270 CKREF DIVPH0 DIVPH1 DIVPH2 DIVPH3 EARLY OUTWIN VCLO VCHI VCTRL

* reference
xref VDD VSS REF_IN REFP REFN REFT CKREF refbuf

* ring
xline VDD VSS REFP REFN SEL SELB VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 T2P T2N T4P T4N dline

* replicas of mux A, one held on each input, each into the input pair that loads A
xr VDD VSS REFP REFN VSS VDD VDD VSS REFIP REFIN injmux
xf VDD VSS VSS VDD T4N T4P VSS VDD FBIP FBIN injmux
xrr VDD VSS REFIP REFIN REFI receiver
xrf VDD VSS FBIP FBIN FBI receiver

* quadrature outputs
* CK0 rises with the edge that injection replaces
xq0 VDD VSS T4N T4P CK0 qbuf
xq90 VDD VSS T2P T2N CK90 qbuf
xq180 VDD VSS T4P T4N CK180 qbuf
xq270 VDD VSS T2N T2P CK270 qbuf

* divider and its clocks
xqd VDD VSS T4P T4N DCKP qbuf
xqdb VDD VSS T4N T4P DCKN qbuf
xdiv VDD VSS DCKP DCKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3 div8

* phase detection
xpfd VDD VSS REFI FBI FBEN UP UPB DN DNB pfd
xph VDD VSS REFI FBI FBEN CKREF EARLY OUTWIN phsampler

* pump, filter and control window
xcp VDD VSS UP UPB DN DNB WIDE PUMP_EN PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VMID VCTRL cpump
xlf VCTRL VSS lfilt
xvw VDD VSS VCTRL VLO VHI CKREF VCLO VCHI vcwin
xbias VDD VSS CKREF BIAS_EN IBIAS VMID VLO VHI bias

* wiring between blocks
cw_refp REFP VSS {1f*wl}
cw_refn REFN VSS {1f*wl}
cw_reft REFT VSS {1f*wl}
cw_ckref CKREF VSS {1f*wl}
cw_sel SEL VSS {1f*wl}
cw_selb SELB VSS {1f*wl}
cw_t2p T2P VSS {1f*wl}
cw_t2n T2N VSS {1f*wl}
cw_t4p T4P VSS {1f*wl}
cw_t4n T4N VSS {1f*wl}
cw_refip REFIP VSS {1f*wl}
cw_refin REFIN VSS {1f*wl}
cw_fbip FBIP VSS {1f*wl}
cw_fbin FBIN VSS {1f*wl}
cw_refi REFI VSS {1f*wl}
cw_fbi FBI VSS {1f*wl}
cw_dckp DCKP VSS {1f*wl}
cw_dckn DCKN VSS {1f*wl}
cw_fben FBEN VSS {1f*wl}
cw_up UP VSS {1f*wl}
cw_upb UPB VSS {1f*wl}
cw_dn DN VSS {1f*wl}
cw_dnb DNB VSS {1f*wl}
cw_ibias IBIAS VSS {1f*wl}
cw_vmid VMID VSS {1f*wl}
cw_vlo VLO VSS {1f*wl}
cw_vhi VHI VSS {1f*wl}
cw_vctrl VCTRL VSS {1f*wl}
cw_ck0 CK0 VSS {1f*wl}
cw_ck90 CK90 VSS {1f*wl}
cw_ck180 CK180 VSS {1f*wl}
cw_ck270 CK270 VSS {1f*wl}
cw_early EARLY VSS {1f*wl}
cw_outwin OUTWIN VSS {1f*wl}
cw_vclo VCLO VSS {1f*wl}
cw_vchi VCHI VSS {1f*wl}
cw_divph0 DIVPH0 VSS {1f*wl}
cw_divph1 DIVPH1 VSS {1f*wl}
cw_divph2 DIVPH2 VSS {1f*wl}
cw_divph3 DIVPH3 VSS {1f*wl}

.ends
