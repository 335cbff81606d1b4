qbuf bench

* ring stand-in
* spice/dcell.sp has no devices yet, so each input is an RC-shaped pulse (1k and 10f, about 24 ps edges)
vdd VDD 0 {vdd}
vsp SP 0 pulse(0 {vdd} 0 5p 5p 151.25p 312.5p)
vsn SN 0 pulse({vdd} 0 0 5p 5p 151.25p 312.5p)
rsp SP INP {1k*rfac}
rsn SN INN {1k*rfac}
csp INP 0 {10f*cfac}
csn INN 0 {10f*cfac}
cw_inp INP 0 {1f*wl}
cw_inn INN 0 {1f*wl}

* device under test and phy load
xq VDD 0 INP INN OUT qbuf
cphy OUT 0 {20f*cfac}
cw_out OUT 0 {1f*wl}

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
meas tran tin_r when v(inp)=v(inn) rise=6 > /dev/null
meas tran tin_f when v(inp)=v(inn) fall=6 > /dev/null
meas tran tout_r when v(out)=half rise=6 > /dev/null
meas tran tout_f when v(out)=half fall=6 > /dev/null
meas tran tout_r2 when v(out)=half rise=7 > /dev/null
meas tran tr10 when v(out)=low rise=6 > /dev/null
meas tran tr90 when v(out)=high rise=6 > /dev/null
meas tran tf90 when v(out)=high fall=6 > /dev/null
meas tran tf10 when v(out)=low fall=6 > /dev/null

let bad = (tin_r lt 0) + (tin_f lt 0) + (tout_r lt 0) + (tout_f lt 0) + (tout_r2 lt 0)
let bad = bad + (tr10 lt 0) + (tr90 lt 0) + (tf90 lt 0) + (tf10 lt 0)
let bad = bad + (tout_r lt tin_r) + (tout_f lt tin_f)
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
end
.endc

.end
