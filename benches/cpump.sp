cpump bench

vdd VDD 0 {vdd}

* reference clock
vck cksrc 0 pulse(0 {vdd} 500p 30p 30p 1220p 2500p)
rck cksrc CKREF {200*rfac}
cck CKREF 0 {5f*cfac}

* control inputs
* Each source drives the complement of its pin through a kit inverter. Steady states run in
* 5 ns slots from 50 ns, five per VCTRL step, then trim codes 0 and 63 at 0.35 V. From 140.5 ns
* UP and DN pulse together for 25 ps every 2.5 ns with VCTRL free.
vben benin 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vup upin 0 pwl(0.000n {vdd} 55.000n {vdd} 55.020n 0 60.000n 0 60.020n {vdd} 65.000n {vdd} 65.020n 0 70.000n 0 70.020n {vdd} 80.000n {vdd} 80.020n 0 85.000n 0 85.020n {vdd} 90.000n {vdd} 90.020n 0 95.000n 0 95.020n {vdd} 105.000n {vdd} 105.020n 0 110.000n 0 110.020n {vdd} 115.000n {vdd} 115.020n 0 120.000n 0 120.020n {vdd} 140.500n {vdd} 140.515n 0 140.525n 0 140.540n {vdd} 143.000n {vdd} r=140.5n)
vupb upbin 0 pwl(0.000n 0 55.000n 0 55.020n {vdd} 60.000n {vdd} 60.020n 0 65.000n 0 65.020n {vdd} 70.000n {vdd} 70.020n 0 80.000n 0 80.020n {vdd} 85.000n {vdd} 85.020n 0 90.000n 0 90.020n {vdd} 95.000n {vdd} 95.020n 0 105.000n 0 105.020n {vdd} 110.000n {vdd} 110.020n 0 115.000n 0 115.020n {vdd} 120.000n {vdd} 120.020n 0 140.500n 0 140.515n {vdd} 140.525n {vdd} 140.540n 0 143.000n 0 r=140.5n)
vdn dnin 0 pwl(0.000n {vdd} 60.000n {vdd} 60.020n 0 65.000n 0 65.020n {vdd} 70.000n {vdd} 70.020n 0 75.000n 0 75.020n {vdd} 85.000n {vdd} 85.020n 0 90.000n 0 90.020n {vdd} 95.000n {vdd} 95.020n 0 100.000n 0 100.020n {vdd} 110.000n {vdd} 110.020n 0 115.000n 0 115.020n {vdd} 120.000n {vdd} 120.020n 0 125.000n 0 125.020n {vdd} 140.500n {vdd} 140.515n 0 140.525n 0 140.540n {vdd} 143.000n {vdd} r=140.5n)
vdnb dnbin 0 pwl(0.000n 0 60.000n 0 60.020n {vdd} 65.000n {vdd} 65.020n 0 70.000n 0 70.020n {vdd} 75.000n {vdd} 75.020n 0 85.000n 0 85.020n {vdd} 90.000n {vdd} 90.020n 0 95.000n 0 95.020n {vdd} 100.000n {vdd} 100.020n 0 110.000n 0 110.020n {vdd} 115.000n {vdd} 115.020n 0 120.000n 0 120.020n {vdd} 125.000n {vdd} 125.020n 0 140.500n 0 140.515n {vdd} 140.525n {vdd} 140.540n 0 143.000n 0 r=140.5n)
vwide widein 0 pwl(0.000n {vdd} 65.000n {vdd} 65.020n 0 75.000n 0 75.020n {vdd} 90.000n {vdd} 90.020n 0 100.000n 0 100.020n {vdd} 115.000n {vdd} 115.020n 0 125.000n 0 125.020n {vdd})
vtriml triminl 0 pwl(0.000n {vdd} 130.000n {vdd} 130.020n 0 135.000n 0 135.020n {vdd})
vtrimh triminh 0 pwl(0.000n 0 125.000n 0 125.020n {vdd} 130.000n {vdd} 130.020n 0)

xiup 0 VDD upin UP INVx1_ASAP7_75t_R
xiupb 0 VDD upbin UPB INVx1_ASAP7_75t_R
xidn 0 VDD dnin DN INVx1_ASAP7_75t_R
xidnb 0 VDD dnbin DNB INVx1_ASAP7_75t_R
xiwide 0 VDD widein WIDE INVx1_ASAP7_75t_R
xien 0 VDD 0 PUMP_EN INVx1_ASAP7_75t_R
xipre 0 VDD VDD PRESET INVx1_ASAP7_75t_R
xit0 0 VDD triminl TRIM0 INVx1_ASAP7_75t_R
xit1 0 VDD triminl TRIM1 INVx1_ASAP7_75t_R
xit2 0 VDD triminl TRIM2 INVx1_ASAP7_75t_R
xit3 0 VDD triminl TRIM3 INVx1_ASAP7_75t_R
xit4 0 VDD triminl TRIM4 INVx1_ASAP7_75t_R
xit5 0 VDD triminh TRIM5 INVx1_ASAP7_75t_R
xiben 0 VDD benin BIAS_EN INVx1_ASAP7_75t_R

* pump, bias and filter
xbias VDD 0 CKREF BIAS_EN IBIAS VMID VLO VHI bias
xpump VDD 0 UP UPB DN DNB WIDE PUMP_EN PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VMID VCTRL cpump
vsense VCTRL VFILT 0
xfilt VFILT 0 lfilt

* hold
* The switch holds VCTRL for the steady slots and opens at 136 ns for the pulsed run.
vhold vheld 0 pwl(0 0.25 75n 0.25 75.05n 0.35 100n 0.35 100.05n 0.45 125n 0.45 125.05n 0.35)
vholdon holdon 0 pwl(0 1 136n 1 136.02n 0)
shold VFILT vheld holdon 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0 ron=1 roff=1e12)

* wiring
cw_ckref CKREF 0 {1f*wl}
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}

.tran 5p 160n 0 5p

.control
run
* charge out of the pump pin, integrated on the simulator's own steps
let charge = integ(i(vsense))
linearize charge
let step = 5e-12

* one reference cycle averaged at the end of each slot
let slot = vector(17)
let k = 0
while k < 17
  let lo = (52.5e-9 + 5e-9 * k) / step
  let hi = lo + 2.5e-9 / step
  let slot[k] = (charge[hi] - charge[lo]) / 2.5e-9
  let k = k + 1
end

* currents at 0.25, 0.35 and 0.45 V, idle current removed
let up1 = vector(3)
let dn1 = vector(3)
let up2 = vector(3)
let dn2 = vector(3)
let j = 0
while j < 3
  let idle = slot[5*j]
  let up1[j] = idle - slot[5*j+1]
  let dn1[j] = slot[5*j+2] - idle
  let up2[j] = idle - slot[5*j+3]
  let dn2[j] = slot[5*j+4] - idle
  let j = j + 1
end

let s1 = (vecmax(up1) - vecmin(up1)) / up1[1]
let s2 = (vecmax(dn1) - vecmin(dn1)) / dn1[1]
let s3 = (vecmax(up2) - vecmin(up2)) / up2[1]
let s4 = (vecmax(dn2) - vecmin(dn2)) / dn2[1]
let spread = 100 * s1
if s2 gt spread / 100
  let spread = 100 * s2
end
if s3 gt spread / 100
  let spread = 100 * s3
end
if s4 gt spread / 100
  let spread = 100 * s4
end
let i1x = 0.5 * (up1[1] + dn1[1])
let mismatch = 100 * abs(up1[1] - dn1[1]) / i1x

* trim, code 0 against code 63, as static phase error
let span = slot[15] - slot[16]
let step_ps = 1e12 * span / 63 * 2.5e-9 / i1x
let range_ps = 1e12 * span / 2 * 2.5e-9 / i1x

* pulsed run, net charge over eight cycles from 140 ns
* Positive means net charge into VCTRL, which the locked loop answers by holding REF ahead of FB.
let lo = 140e-9 / step
let hi = 160e-9 / step
let cycle = (charge[hi] - charge[lo]) / 8
let offset = 1e12 * cycle / i1x

let bad = (vecmin(up1) lt 40e-6) + (vecmin(dn1) lt 40e-6) + (vecmin(up2) lt 80e-6) + (vecmin(dn2) lt 80e-6)
let bad = bad + (span le 0) + (abs(offset) gt 200)
if bad > 0
  echo "error: cpump currents, trim or pulsed charge out of range"
  print slot
else
  let i_up_1x_ua = 1e6 * up1[1]
  let i_dn_1x_ua = 1e6 * dn1[1]
  let i_up_2x_ua = 1e6 * up2[1]
  let i_dn_2x_ua = 1e6 * dn2[1]
  echo "i_up_1x_ua = $&i_up_1x_ua"
  echo "i_dn_1x_ua = $&i_dn_1x_ua"
  echo "i_up_2x_ua = $&i_up_2x_ua"
  echo "i_dn_2x_ua = $&i_dn_2x_ua"
  echo "i_spread_pct = $&spread"
  echo "i_mismatch_pct = $&mismatch"
  echo "trim_step_ps = $&step_ps"
  echo "trim_range_ps = $&range_ps"
  echo "offset_ps = $&offset"
end
.endc

.end
