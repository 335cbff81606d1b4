.subckt phsampler VDD VSS REFI FBI FBEN CKREF EARLY OUTWIN

* inputs, normalised to the supply and read at half swing
brefi refi_level 0 v=v(REFI,VSS)/max(v(VDD,VSS),0.1)
bfbi fbi_level 0 v=v(FBI,VSS)/max(v(VDD,VSS),0.1)
bfben fben_level 0 v=v(FBEN,VSS)/max(v(VDD,VSS),0.1)
bckref ckref_level 0 v=v(CKREF,VSS)/max(v(VDD,VSS),0.1)
ain [refi_level fbi_level fben_level ckref_level] [refi_d fbi_d fben_d ckref_d] phsampler_adc

* both edges gated by the window
arefgate [refi_d fben_d] ref phsampler_gate
afbgate [fbi_d fben_d] fb phsampler_gate

* early, fb still low at the ref edge
aearly fb ref NULL NULL NULL early_raw phsampler_dff

* window arbiters, 25 ps each side
arefwin ref ref_late phsampler_window
afbwin fb fb_late phsampler_window
arefout fb ref_late NULL NULL NULL ref_out phsampler_dff
afbout ref fb_late NULL NULL NULL fb_out phsampler_dff
aoutwin [ref_out fb_out] outwin_raw phsampler_or

* retimed to ckref
aearlyq early_raw ckref_d NULL NULL early_d NULL phsampler_retime
aoutwinq outwin_raw ckref_d NULL NULL outwin_d NULL phsampler_retime

* outputs
aout [early_d outwin_d] [early_level outwin_level] phsampler_dac
* 100 ohm behind each output, so a transistor load never sees an ideal source
bearly early_drive VSS v=v(VDD,VSS)*v(early_level)
rearly_out early_drive EARLY 100
boutwin outwin_drive VSS v=v(VDD,VSS)*v(outwin_level)
routwin_out outwin_drive OUTWIN 100

.model phsampler_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model phsampler_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.model phsampler_gate d_and(rise_delay=5p fall_delay=5p)
.model phsampler_window d_buffer(rise_delay=25p fall_delay=25p)
.model phsampler_or d_or(rise_delay=5p fall_delay=5p)
.model phsampler_dff d_dff(clk_delay=9p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model phsampler_retime d_dff(clk_delay=14p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)

.ends
