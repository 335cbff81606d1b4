.subckt pfd VDD VSS REFI FBI FBEN UP UPB DN DNB

* inputs, normalised to the supply and read at half swing
brefi refi_level 0 v=v(REFI,VSS)/max(v(VDD,VSS),0.1)
bfbi fbi_level 0 v=v(FBI,VSS)/max(v(VDD,VSS),0.1)
bfben fben_level 0 v=v(FBEN,VSS)/max(v(VDD,VSS),0.1)
ain [refi_level fbi_level fben_level] [refi_d fbi_d fben_d] pfd_adc
aone one pfd_one

* matched gates, ref held on
arefgate [refi_d one] refclk pfd_gate
afbgate [fbi_d fben_d] fbclk pfd_gate

* tri-state core, both outputs high for about 25 ps before reset
aup one refclk NULL reset up_d NULL pfd_dff
adn one fbclk NULL reset dn_d NULL pfd_dff
areset [up_d dn_d] reset pfd_reset

* outputs
aout [up_d dn_d] [up_level dn_level] pfd_dac
* 100 ohm behind each output, so a transistor load never sees an ideal source
bup up_drive VSS v=v(VDD,VSS)*v(up_level)
rup_out up_drive UP 100
bupb upb_drive VSS v=v(VDD,VSS)*(1-v(up_level))
rupb_out upb_drive UPB 100
bdn dn_drive VSS v=v(VDD,VSS)*v(dn_level)
rdn_out dn_drive DN 100
bdnb dnb_drive VSS v=v(VDD,VSS)*(1-v(dn_level))
rdnb_out dnb_drive DNB 100

.model pfd_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)
.model pfd_one d_pullup(load=0)
.model pfd_gate d_and(rise_delay=5p fall_delay=5p)
.model pfd_dff d_dff(clk_delay=9p set_delay=4p reset_delay=4p rise_delay=1p fall_delay=1p ic=0)
.model pfd_reset d_and(rise_delay=20p fall_delay=5p)

.ends
