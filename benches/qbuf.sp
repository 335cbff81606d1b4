heimux quadrature buffer, duty, delay and power behind a delay cell and its tap buffer

vdd VDD 0 {vdd}

* band 8 at mid window, which every corner runs at 3.2 GHz with room to spare
vctl VCTRL 0 0.35
vb0 BI0 0 {vdd}
vb1 BI1 0 {vdd}
vb2 BI2 0 {vdd}
vb3 BI3 0 0
vb4 BI4 0 {vdd}
xib0 0 VDD BI0 B0 INVx1_ASAP7_75t_R
xib1 0 VDD BI1 B1 INVx1_ASAP7_75t_R
xib2 0 VDD BI2 B2 INVx1_ASAP7_75t_R
xib3 0 VDD BI3 B3 INVx1_ASAP7_75t_R
xib4 0 VDD BI4 B4 INVx1_ASAP7_75t_R

* 3.2 GHz differential drive into a shaping cell, the cell and the tap buffer that feed the buffers
vsp SP 0 pulse(0 {vdd} 0 30p 30p 126.25p 312.5p)
vsn SN 0 pulse({vdd} 0 0 30p 30p 126.25p 312.5p)
rsp SP DP {200*rfac}
rsn SN DN {200*rfac}
csp DP 0 {5f*cfac}
csn DN 0 {5f*cfac}
xshape VDD 0 DP DN SHP SHN VCTRL B0 B1 B2 B3 B4 dcell
xcell VDD 0 SHP SHN D4P D4N VCTRL B0 B1 B2 B3 B4 dcell
xt4 VDD 0 D4P D4N T4P T4N tapbuf

* buffer under test on its own supply, and its neighbours on T4, with mux A and replica F held on the feedback input
vddq VDDQ 0 {vdd}
xq VDDQ 0 T4N T4P OUT qbuf
xq180 VDD 0 T4P T4N CK180 qbuf
xqd VDD 0 T4P T4N DCKP qbuf
xqdb VDD 0 T4N T4P DCKN qbuf
xa VDD 0 0 VDD T4N T4P 0 VDD AP AN injmux
xf VDD 0 0 VDD T4N T4P 0 VDD FBI FBIN injmux

* phy loads, and a stand-in for the divider clock pins
cphy OUT 0 {20f*cfac}
cphy180 CK180 0 {20f*cfac}
cdivp DCKP 0 {2f*cfac}
cdivn DCKN 0 {2f*cfac}

cw_vctrl VCTRL 0 {1f*wl}
cw_shp SHP 0 {1f*wl}
cw_shn SHN 0 {1f*wl}
cw_d4p D4P 0 {1f*wl}
cw_d4n D4N 0 {1f*wl}
cw_t4p T4P 0 {1f*wl}
cw_t4n T4N 0 {1f*wl}
cw_out OUT 0 {1f*wl}
cw_ck180 CK180 0 {1f*wl}
cw_dckp DCKP 0 {1f*wl}
cw_dckn DCKN 0 {1f*wl}
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}

.tran 0.5p 3.2n 0 1p

.control
run

* sentinels catch a failed measure
let half = 0.5 * mean(v(vdd))
let low = 0.1 * mean(v(vdd))
let high = 0.9 * mean(v(vdd))
let tin_r = -1
let tin_f = -1
let tout_r = -1
let tout_f = -1
let tout_r2 = -1
let tr10 = -1
let tr90 = -1
let tf90 = -1
let tf10 = -1
let iq = 1
meas tran tin_r when v(t4n)=v(t4p) rise=1 td=1.5n > /dev/null
let t0 = tin_r + 1e-12
meas tran tout_r when v(out)=half rise=1 td=$&t0 > /dev/null
meas tran tin_f when v(t4n)=v(t4p) fall=1 td=$&t0 > /dev/null
let t1 = tout_r + 1e-12
meas tran tout_f when v(out)=half fall=1 td=$&t1 > /dev/null
meas tran tr10 when v(out)=low rise=1 td=$&t0 > /dev/null
meas tran tr90 when v(out)=high rise=1 td=$&t0 > /dev/null
let t2 = tout_f + 1e-12
meas tran tout_r2 when v(out)=half rise=1 td=$&t2 > /dev/null
meas tran tf90 when v(out)=high fall=1 td=$&t1 > /dev/null
meas tran tf10 when v(out)=low fall=1 td=$&t1 > /dev/null
meas tran iq avg i(vddq) from=$&tout_r to=$&tout_r2 > /dev/null

let bad = (tin_r lt 0) + (tin_f lt 0) + (tout_r lt 0) + (tout_f lt 0) + (tout_r2 lt 0)
let bad = bad + (tr10 lt 0) + (tr90 lt 0) + (tf90 lt 0) + (tf10 lt 0)
let bad = bad + (tout_f lt tin_f) + (tout_r2 gt 3.2e-9) + (iq ge 0)
if bad > 0
  echo "error: qbuf measure failed or out of order"
else
  let delay = 0.5e12 * ((tout_r - tin_r) + (tout_f - tin_f))
  let duty = 100 * (tout_f - tout_r) / (tout_r2 - tout_r)
  let duty_error = abs(duty - 50)
  let rise = 1e12 * (tr90 - tr10)
  let fall = 1e12 * (tf10 - tf90)
  echo "delay_ps = $&delay"
  echo "duty_error_pct = $&duty_error"
  echo "rise_ps = $&rise"
  echo "fall_ps = $&fall"
  let power = -1e6 * iq * mean(v(vdd))
  echo "power_uw = $&power"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
