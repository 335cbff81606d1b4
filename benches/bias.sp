bias bench

vdd VDD 0 {vdd}

* reference clock
vck cksrc 0 pulse(0 {vdd} 500p 30p 30p 1220p 2500p)
rck cksrc CKREF {200*rfac}
cck CKREF 0 {5f*cfac}

* enable, asserted at 5 ns
ven enb 0 pwl(0 {vdd} 5n {vdd} 5.03n 0)
xinv 0 VDD enb BIAS_EN INVx1_ASAP7_75t_R

xbias VDD 0 CKREF BIAS_EN IBIAS_B VMID VLO VHI bias
vsense IBIAS IBIAS_B 0

* load, the pump idles with VCTRL held at mid window
vhold VCTRL 0 0.35
xpump VDD 0 0 VDD 0 VDD 0 VDD 0 0 0 0 0 0 VDD IBIAS VMID VCTRL cpump

cw_ckref CKREF 0 {1f*wl}
cw_bias_en BIAS_EN 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}

.tran 5p 200n 0 5p

.control
run
linearize i(vsense) v(vmid) v(vlo) v(vhi)

* one average per reference cycle
let step = 5e-12
let period = 2.5e-9
let per = period / step
let first = 0.5e-9 / step
let count = floor((length(time) - first) / per) - 1
let ib = vector(count)
let k = 0
while k < count
  let lo = first + k * per
  let hi = lo + per - 1
  let ib[k] = mean(i(vsense)[lo,hi])
  let k = k + 1
end

let tailstart = first + (count - 4) * per
let tailend = first + count * per - 1
let final = mean(ib[count-4,count-1])
let vmidv = mean(v(vmid)[tailstart,tailend])
let vlov = mean(v(vlo)[tailstart,tailend])
let vhiv = mean(v(vhi)[tailstart,tailend])

* settled once every later cycle stays within 1% of the final current
let last = -1
let k = 0
while k < count
  if abs(ib[k] - final) gt 0.01 * abs(final)
    let last = k
  end
  let k = k + 1
end

let bad = (final lt 5e-6) + (final gt 20e-6) + (last gt count - 10) + (vmidv lt 0.2) + (vmidv gt 0.5)
if bad > 0
  echo "error: bias did not settle or is out of range"
else
  let ibias_ua = 1e6 * final
  let settle_ns = 1e9 * (0.5e-9 + (last + 1) * period - 5e-9)
  echo "ibias_ua = $&ibias_ua"
  echo "vmid_v = $&vmidv"
  echo "vlo_v = $&vlov"
  echo "vhi_v = $&vhiv"
  echo "settle_ns = $&settle_ns"
end
.endc

.end
