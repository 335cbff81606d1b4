refbuf bench

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}

* reference input
vref SRC 0 pulse(0 {vdd} 500p 30p 30p 1220p 2500p)
rref SRC REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}

xref VDDB 0 REF_IN REFP REFN REFT CKREF refbuf

* mux A parked on its reference input, and replica R, each into the input pair of dcell1
xa VDD 0 REFP REFN 0 VDD VDD 0 AP AN injmux
xr VDD 0 REFP REFN 0 VDD VDD 0 REFIP REFIN injmux
xla VDD 0 AP AN APX receiver
xlr VDD 0 REFIP REFIN REFI receiver
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_refip REFIP 0 {1f*wl}
cw_refin REFIN 0 {1f*wl}
cw_apx APX 0 {1f*wl}
cw_refi REFI 0 {1f*wl}

* other loads
* the divider's REFT gates, 3.5 fF from their charge over a rising swing at tt
cdiv REFT 0 {3.5f*cfac}
cck CKREF 0 {4f*cfac}
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
cw_ckref CKREF 0 {1f*wl}

.tran 0.5p 5.5n 0 1p

.control
run

* sentinels catch a failed measure
let half = 0.5 * mean(v(vdd))
let tin = -1
let tp = -1
let tn = -1
let trt = -1
let tck = -1
meas tran tin when v(ref_in)=half rise=2 > /dev/null
meas tran tp when v(refp)=half rise=2 > /dev/null
meas tran tn when v(refn)=half fall=2 > /dev/null
meas tran trt when v(reft)=half rise=2 > /dev/null
meas tran tck when v(ckref)=half rise=2 > /dev/null

meas tran charge integ i(vddb) from=2.5n to=5n > /dev/null
let power = -charge * 2 * half / 2.5n * 1e6

let bad = (tin lt 0) + (tp lt tin) + (tn lt tin) + (trt lt tin) + (tck lt tin)
if bad > 0
  echo "error: refbuf measure failed or out of order"
else
  let skew = 1e12 * abs(tp - tn)
  let delay = 1e12 * (tp - tin)
  let reft_delay = 1e12 * (trt - tin)
  let ckref_delay = 1e12 * (tck - tin)
  echo "skew_ps = $&skew"
  echo "delay_ps = $&delay"
  echo "reft_delay_ps = $&reft_delay"
  echo "ckref_delay_ps = $&ckref_delay"
  echo "power_uw = $&power"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
