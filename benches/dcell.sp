heimux delay cell, delay and swing at the ends of the bias window

.param tedge=30p

vdd VDD 0 pwl(0 0 50p {vdd})

* bias block at the reference rate, for the window
vck cksource 0 pulse(0 {vdd} 100p 30p 30p 1.22n 2.5n)
rck cksource CKREF {200*rfac}
cck CKREF 0 {5f*cfac}
ven enb 0 0
xien 0 VDD enb BIAS_EN INVx1_ASAP7_75t_R
xbias VDD 0 CKREF BIAS_EN IBIAS VMID VLO VHI bias
* stand-in for the reference diode of the pump
Npref IBIAS IBIAS VDD VDD pmos_slvt L=40n nfin=20

* control voltage, set from the window before each run
vctl VCTRL 0 pwl(0 0.35 1 0.35)

* reference-style differential drive
vinp SP 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd} 1.5n {vdd} {1.5n+tedge} 0)
vinn SN 0 pwl(0 0 50p {vdd} 0.5n {vdd} {0.5n+tedge} 0 1.5n 0 {1.5n+tedge} {vdd})
rsp SP DP {200*rfac}
rsn SN DN {200*rfac}
csp DP 0 {5f*cfac}
csn DN 0 {5f*cfac}

* band bits through kit inverters, inputs complemented
vb0 BI0 0 pwl(0 0 50p {vdd})
vb1 BI1 0 pwl(0 0 50p {vdd})
vb2 BI2 0 pwl(0 0 50p {vdd})
vb3 BI3 0 pwl(0 0 50p {vdd})
vb4 BI4 0 pwl(0 0 50p {vdd})
xib0 0 VDD BI0 B0 INVx1_ASAP7_75t_R
xib1 0 VDD BI1 B1 INVx1_ASAP7_75t_R
xib2 0 VDD BI2 B2 INVx1_ASAP7_75t_R
xib3 0 VDD BI3 B3 INVx1_ASAP7_75t_R
xib4 0 VDD BI4 B4 INVx1_ASAP7_75t_R

* driver cell, cell under test, next cell and the one after it
xdrv VDD 0 DP DN INP INN VCTRL B0 B1 B2 B3 B4 dcell
xdut VDD 0 INP INN OUTP OUTN VCTRL B0 B1 B2 B3 B4 dcell
xnext VDD 0 OUTP OUTN NXP NXN VCTRL B0 B1 B2 B3 B4 dcell
xlast VDD 0 NXP NXN LSP LSN VCTRL B0 B1 B2 B3 B4 dcell

cw_ckref CKREF 0 {1f*wl}
cw_bias_en BIAS_EN 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}
cw_inp INP 0 {1f*wl}
cw_inn INN 0 {1f*wl}
cw_outp OUTP 0 {1f*wl}
cw_outn OUTN 0 {1f*wl}
cw_nxp NXP 0 {1f*wl}
cw_nxn NXN 0 {1f*wl}
cw_lsp LSP 0 {1f*wl}
cw_lsn LSN 0 {1f*wl}

.control
set noaskquit
let failed = 0

* window from the bias block
* The bias run also carries the four cells and their drive, and with the cells at 56 fins a 5 ps step stopped
* with a timestep too small at the driver's input at ff (1.54 ns). It takes 2 ps steps, as the line bench's does.
save v(vlo) v(vhi) v(vdd)
tran 2p 20n 0 2p uic
let vsupply = -1
let winlow = -1
let winhigh = -1
let lowprev = -1
let highprev = -1
meas tran vsupply avg v(vdd) from=17.5n to=20n > /dev/null
meas tran winlow avg v(vlo) from=17.5n to=20n > /dev/null
meas tran winhigh avg v(vhi) from=17.5n to=20n > /dev/null
meas tran lowprev avg v(vlo) from=15n to=17.5n > /dev/null
meas tran highprev avg v(vhi) from=15n to=17.5n > /dev/null
let drift = max(abs(winlow - lowprev), abs(winhigh - highprev))
set supplytext = "$&vsupply"
set lowtext = "$&winlow"
set hightext = "$&winhigh"
set drifttext = "$&drift"
set biasplot = $curplot
setplot const
destroy $biasplot
let vsupply = $supplytext
let winlow = $lowtext
let winhigh = $hightext
let drift = $drifttext
if (winlow le 0) | (winhigh le winlow) | (drift gt 0.5e-3)
  let failed = failed + 1
  echo "ERROR: bias window out of order or still moving: vlo $&winlow vhi $&winhigh drift $&drift"
end

* band 0 at VLO, the fastest and most contended case, then band 31 at VHI, then the codes on each side of
* the band bits' carries at mid window
compose codes values 0 31 0 1 2 3 4 7 8 15 16 31
let nrun = length(codes)
let delay = vector(nrun)
let swing = 1
let run = 0
while (run lt nrun) & (failed eq 0)
  reset
  let vnow = 0.5*(winlow + winhigh)
  if run eq 0
    let vnow = winlow
  end
  if run eq 1
    let vnow = winhigh
  end
  alter @vctl[pwl] = [ 0 $&vnow 1 $&vnow ]
  let code = codes[run]
  let bits = vector(5)
  let bit = 0
  let weight = 1
  while bit lt 5
    let bits[bit] = floor(code/weight) - 2*floor(code/(2*weight))
    let weight = 2*weight
    let bit = bit + 1
  end
  * a bit is set by holding its inverter's input low
  let level = vsupply*(1 - bits)
  let vb = level[0]
  alter @vb0[pwl] = [ 0 0 50e-12 $&vb 1 $&vb ]
  let vb = level[1]
  alter @vb1[pwl] = [ 0 0 50e-12 $&vb 1 $&vb ]
  let vb = level[2]
  alter @vb2[pwl] = [ 0 0 50e-12 $&vb 1 $&vb ]
  let vb = level[3]
  alter @vb3[pwl] = [ 0 0 50e-12 $&vb 1 $&vb ]
  let vb = level[4]
  alter @vb4[pwl] = [ 0 0 50e-12 $&vb 1 $&vb ]
  delete all
  save v(inp) v(inn) v(outp) v(outn)
  tran 0.5p 2.5n 0 1p uic
  set tranplot = $curplot

  * differential crossings at the input and output, interpolated between time points
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let ia = v(inp)[0,n-2] - v(inn)[0,n-2]
  let ib = v(inp)[1,n-1] - v(inn)[1,n-1]
  let oa = v(outp)[0,n-2] - v(outn)[0,n-2]
  let ob = v(outp)[1,n-1] - v(outn)[1,n-1]
  let icross = (ia*ib le 0)*(ia ne ib)
  let ocross = (oa*ob le 0)*(oa ne ob)
  let ti = ta - ia*(tb - ta)/(ib - ia + 1 - icross)
  let to = ta - oa*(tb - ta)/(ob - oa + 1 - ocross)

  * rising edge launched at 0.5 ns, falling edge at 1.5 ns
  let irise = icross*(ta ge 0.4e-9)*(tb le 1.4e-9)
  let orise = ocross*(ta ge 0.4e-9)*(tb le 1.4e-9)
  let ifall = icross*(ta ge 1.4e-9)*(tb le 2.4e-9)
  let ofall = ocross*(ta ge 1.4e-9)*(tb le 2.4e-9)
  let counts = vector(4)
  let counts[0] = floor(mean(irise)*length(irise) + 0.5)
  let counts[1] = floor(mean(orise)*length(orise) + 0.5)
  let counts[2] = floor(mean(ifall)*length(ifall) + 0.5)
  let counts[3] = floor(mean(ofall)*length(ofall) + 0.5)
  let result = -1
  if (vecmin(counts) eq 1) & (vecmax(counts) eq 1)
    let up = vecmax(orise*to) - vecmax(irise*ti)
    let down = vecmax(ofall*to) - vecmax(ifall*ti)
    let result = 1e12*(up + down)/2
  end
  let level = v(outp)
  let settled = (time ge 0.4e-9)
  let high = vecmax(level*settled)
  let low = vecmin(level*settled + 1 - settled)
  let span = high - low
  set resultv = "$&result"
  set swingv = "$&span"
  setplot const
  destroy $tranplot

  let result = $resultv
  let span = $swingv
  if result lt 0
    let failed = failed + 1
    echo "ERROR: no single crossing pair at band $&code"
  end
  let delay[run] = result
  let swing = min(swing, span)
  let run = run + 1
end

let fast = delay[0]
let slow = delay[1]
if failed eq 0
  * carry steps in units of the mean step from band 0 to band 31 at mid window, less one
  let lsb = (delay[11] - delay[2])/31
  let dnl = vector(4)
  let k = 0
  while k lt 4
    let dnl[k] = (delay[4 + 2*k] - delay[3 + 2*k])/lsb - 1
    let k = k + 1
  end
  let worst = vecmax(abs(dnl))
  let dnl1 = dnl[0]
  let dnl2 = dnl[1]
  let dnl3 = dnl[2]
  let dnl4 = dnl[3]
  echo "delay_b0_ps = $&fast"
  echo "delay_b31_ps = $&slow"
  echo "swing_v = $&swing"
  echo "lsb_ps = $&lsb"
  echo "carry_dnl_b1_lsb = $&dnl1"
  echo "carry_dnl_b2_lsb = $&dnl2"
  echo "carry_dnl_b3_lsb = $&dnl3"
  echo "carry_dnl_b4_lsb = $&dnl4"
  echo "carry_dnl_lsb = $&worst"
else
  echo "ERROR: dcell bench failed, no figures"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
