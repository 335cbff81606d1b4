.subckt vcwin VDD VSS VCTRL VLO VHI CKREF VCLO VCHI

* comparators, 1 mV soft edge
blow below 0 v=0.5*(1+tanh((v(VLO,VSS)-v(VCTRL,VSS))/1m))
bhigh above 0 v=0.5*(1+tanh((v(VCTRL,VSS)-v(VHI,VSS))/1m))
bckref ckref_level 0 v=v(CKREF,VSS)/max(v(VDD,VSS),0.1)
ain [below above ckref_level] [low high ckref_d] vcwin_adc

* sampled on ckref
alow low ckref_d NULL NULL vclo_d NULL vcwin_dff
ahigh high ckref_d NULL NULL vchi_d NULL vcwin_dff

* outputs
aout [vclo_d vchi_d] [vclo_level vchi_level] vcwin_dac
* 100 ohm behind each output, so a transistor load never sees an ideal source
bvclo vclo_drive VSS v=v(VDD,VSS)*v(vclo_level)
rvclo_out vclo_drive VCLO 100
bvchi vchi_drive VSS v=v(VDD,VSS)*v(vchi_level)
rvchi_out vchi_drive VCHI 100

.model vcwin_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model vcwin_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.model vcwin_dff d_dff(clk_delay=19p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)

.ends
