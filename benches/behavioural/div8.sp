.subckt div8 VDD VSS CKP CKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3

* inputs, normalised to the supply and read at half swing
bckp ckp_level 0 v=v(CKP,VSS)/max(v(VDD,VSS),0.1)
bckn ckn_level 0 v=v(CKN,VSS)/max(v(VDD,VSS),0.1)
breft reft_level 0 v=v(REFT,VSS)/max(v(VDD,VSS),0.1)
binj inj_level 0 v=v(INJ_EN,VSS)/max(v(VDD,VSS),0.1)
balign align_level 0 v=v(ALIGN,VSS)/max(v(VDD,VSS),0.1)
ain [ckp_level ckn_level reft_level inj_level align_level] [ckp_d ckn_d reft_d inj align_d] div8_adc
aone one div8_one

* release on the first reft edge after align falls
anotalign align_d notalign div8_inv
arelease notalign reft_d NULL align_d released hold div8_release

* johnson counter on ckp, stage 2 takes q1 and (q0 or q2)
* hold forces 0000, the state of the window, so sel stays parked on ref
anotq3 q3 notq3 div8_inv
aorq0q2 [q0 q2] q0q2 div8_or
ad2 [q1 q0q2] d2 div8_and
aq0 notq3 ckp_d NULL hold q0 NULL div8_dff
aq1 q0 ckp_d NULL hold q1 NULL div8_dff
aq2 d2 ckp_d NULL hold q2 NULL div8_dff
aq3 q2 ckp_d NULL hold q3 NULL div8_dff

* window from state 0000, closed by the ckn edge inside it
awindow [q3 q0] window div8_nor
aclose window ckn_d NULL hold closed open div8_dff
arun one ckn_d NULL hold running NULL div8_dff
agate [window open running] gate div8_and3

* sel is parked on ref while held and drops about 75 ps after the release edge
aselect [gate hold] select div8_or
asel [select inj] sel_d div8_out
afben [gate inj] fben_d div8_out

* outputs
aout [sel_d fben_d q0 q1 q2 q3] [sel_level fben_level ph0_level ph1_level ph2_level ph3_level] div8_dac

* align with inj_en also parks sel directly, so that the line is open while the operating point is found
bpark park 0 v=0.25*(1+tanh((v(ALIGN,VSS)-0.5*v(VDD,VSS))/0.02))*(1+tanh((v(INJ_EN,VSS)-0.5*v(VDD,VSS))/0.02))
* 100 ohm behind each output, so a transistor load never sees an ideal source
bsel sel_drive VSS v=v(VDD,VSS)*(1-(1-v(park))*(1-v(sel_level)))
rsel_out sel_drive SEL 100
bselb selb_drive VSS v=v(VDD,VSS)*(1-v(park))*(1-v(sel_level))
rselb_out selb_drive SELB 100

bfben fben_drive VSS v=v(VDD,VSS)*v(fben_level)
rfben_out fben_drive FBEN 100
bph0 ph0_drive VSS v=v(VDD,VSS)*v(ph0_level)
rph0_out ph0_drive DIVPH0 100
bph1 ph1_drive VSS v=v(VDD,VSS)*v(ph1_level)
rph1_out ph1_drive DIVPH1 100
bph2 ph2_drive VSS v=v(VDD,VSS)*v(ph2_level)
rph2_out ph2_drive DIVPH2 100
bph3 ph3_drive VSS v=v(VDD,VSS)*v(ph3_level)
rph3_out ph3_drive DIVPH3 100

.model div8_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model div8_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=15p t_fall=15p)
.model div8_one d_pullup(load=0)
.model div8_inv d_inverter(rise_delay=1p fall_delay=1p)
.model div8_or d_or(rise_delay=2p fall_delay=2p)
.model div8_and d_and(rise_delay=2p fall_delay=2p)
.model div8_nor d_nor(rise_delay=5p fall_delay=5p)
.model div8_and3 d_and(rise_delay=5p fall_delay=5p)
.model div8_dff d_dff(clk_delay=9p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model div8_release d_dff(clk_delay=24p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model div8_out d_and(rise_delay=30p fall_delay=40p)

.ends
