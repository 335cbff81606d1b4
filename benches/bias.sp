bias bench

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}

* reference clock
* It starts after the enable. With the ladder off, VLO, VHI and the preset VCTRL all sit near VDD,
* and the vcwin latch cannot resolve equal inputs.
vck cksrc 0 pulse(0 {vdd} 5.5n 30p 30p 1220p 2500p)
rck cksrc CKREF {200*rfac}
cck CKREF 0 {5f*cfac}

* reset state: bias enabled at 5 ns, VCTRL preset to VMID, pump off
ven enb 0 pwl(0 {vdd} 5n {vdd} 5.03n 0)
xien 0 VDD enb BIAS_EN INVx1_ASAP7_75t_R
xipre 0 VDD 0 PRESET INVx1_ASAP7_75t_R
xioff 0 VDD VDD LOW INVx1_ASAP7_75t_R
xion 0 VDD 0 HIGH INVx1_ASAP7_75t_R

xbias VDDB 0 CKREF BIAS_EN IBIAS_B VMID VLO VHI bias
vsense IBIAS IBIAS_B 0

* loads: the pump on IBIAS and VMID, vcwin on VLO and VHI
xpump VDD 0 LOW HIGH LOW HIGH LOW LOW PRESET LOW LOW LOW LOW LOW HIGH IBIAS VMID VCTRL cpump
xfilt VCTRL 0 lfilt
xwin VDD 0 VCTRL VLO VHI CKREF VCLO VCHI vcwin
xlo 0 VDD VCLO VCLOL INVx1_ASAP7_75t_R
xhi 0 VDD VCHI VCHIL INVx1_ASAP7_75t_R

cw_ckref CKREF 0 {1f*wl}
cw_bias_en BIAS_EN 0 {1f*wl}
cw_preset PRESET 0 {1f*wl}
cw_low LOW 0 {1f*wl}
cw_high HIGH 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}
cw_vclo VCLO 0 {1f*wl}
cw_vchi VCHI 0 {1f*wl}

.tran 5p 150n 0 5p

.control
run
linearize i(vsense) i(vddb) v(vmid) v(vlo) v(vhi) v(vdd)

* one average and one peak-to-peak a reference cycle
let step = 5e-12
let period = 2.5e-9
let per = period / step
let first = 0.5e-9 / step
let count = floor((length(time) - first) / per) - 1
let ib = vector(count)
let ripple = vector(count)
let k = 0
while k lt count
  let lo = first + k * per
  let hi = lo + per - 1
  let ib[k] = mean(i(vsense)[lo,hi])
  let ripple[k] = vecmax(i(vsense)[lo,hi]) - vecmin(i(vsense)[lo,hi])
  let k = k + 1
end

let tailstart = first + (count - 4) * per
let tailend = first + count * per - 1
let final = mean(ib[count-4,count-1])
let vmidv = mean(v(vmid)[tailstart,tailend])
let vlov = mean(v(vlo)[tailstart,tailend])
let vhiv = mean(v(vhi)[tailstart,tailend])
let supply = -mean(i(vddb)[tailstart,tailend]) * v(vdd)[0]

* settled once every later cycle stays within 1% of the final current
let last = -1
let k = 0
while k lt count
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
  let ripple_pct = 100 * mean(ripple[count-4,count-1]) / final
  let vhi_headroom_v = v(vdd)[0] - vhiv
  let window_v = vhiv - vlov
  let bias_power_uw = 1e6 * supply
  echo "ibias_ua = $&ibias_ua"
  echo "ripple_pct = $&ripple_pct"
  echo "settle_ns = $&settle_ns"
  echo "vmid_v = $&vmidv"
  echo "vlo_v = $&vlov"
  echo "vhi_v = $&vhiv"
  echo "vhi_headroom_v = $&vhi_headroom_v"
  echo "window_v = $&window_v"
  echo "bias_power_uw = $&bias_power_uw"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
