heimux delay line, band frequencies over the bias window

.include spice/dline.sp

vdd VDD 0 pwl(0 0 50p {vdd})

* bias block at the reference rate
vck cksource 0 pulse(0 {vdd} 100p 30p 30p 1.22n 2.5n)
rck cksource CKREF {200*rfac}
cck CKREF 0 {5f*cfac}
ven enb 0 0
xien 0 VDD enb BIAS_EN INVx1_ASAP7_75t_R
xbias VDD 0 CKREF BIAS_EN IBIAS VMID VLO VHI bias
* stand-in for the reference diode of the pump
Npref IBIAS IBIAS VDD VDD pmos_slvt L=40n nfin=20

* reference held static, ring parked on it until the sweep starts
vrefp REFP 0 pwl(0 0 50p {vdd})
vrefn REFN 0 0
vseli SELI 0 pwl(0 0 1 0)
vselbi SELBI 0 pwl(0 0 50p {vdd})
* select drivers four times the kit inverter, as the select gates of mux A are
* They are two INVx2 each, because the model bench runs this deck with only the cells on its list.
xisel1 0 VDD SELI SEL INVx2_ASAP7_75t_R
xisel2 0 VDD SELI SEL INVx2_ASAP7_75t_R
xiselb1 0 VDD SELBI SELB INVx2_ASAP7_75t_R
xiselb2 0 VDD SELBI SELB INVx2_ASAP7_75t_R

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

* control voltage, set from the bias window before the sweep
vctl VCTRL 0 pwl(0 0.35 1 0.35)

xline VDD 0 REFP REFN SEL SELB VCTRL B0 B1 B2 B3 B4 T2P T2N T4P T4N dline

* loads on T4 as in the loop: replica F, CK0, CK180 and the divider clocks
xf VDD 0 0 VDD T4N T4P 0 VDD FBI FBIN injmux
xq0 VDD 0 T4N T4P CK0 qbuf
xq180 VDD 0 T4P T4N CK180 qbuf
xqd VDD 0 T4P T4N DCKP qbuf
xqdb VDD 0 T4N T4P DCKN qbuf

* CK90 and CK270 on T2
xq90 VDD 0 T2P T2N CK90 qbuf
xq270 VDD 0 T2N T2P CK270 qbuf

* phy loads, and a stand-in for the divider clock pins
cphy0 CK0 0 {20f*cfac}
cphy90 CK90 0 {20f*cfac}
cphy180 CK180 0 {20f*cfac}
cphy270 CK270 0 {20f*cfac}
cdivp DCKP 0 {2f*cfac}
cdivn DCKN 0 {2f*cfac}

cw_ckref CKREF 0 {1f*wl}
cw_bias_en BIAS_EN 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}
cw_sel SEL 0 {1f*wl}
cw_selb SELB 0 {1f*wl}
cw_t2p T2P 0 {1f*wl}
cw_t2n T2N 0 {1f*wl}
cw_t4p T4P 0 {1f*wl}
cw_t4n T4N 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}
cw_ck0 CK0 0 {1f*wl}
cw_ck90 CK90 0 {1f*wl}
cw_ck180 CK180 0 {1f*wl}
cw_ck270 CK270 0 {1f*wl}
cw_dckp DCKP 0 {1f*wl}
cw_dckn DCKN 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}

.option reltol=1e-4

.control
set noaskquit
let failed = 0

* window from the bias block, ring parked
* The parked ring has no operating point at ff and a 10 ps step stops on the supply ramp in the kit inverters, so
* both runs start from uic. This one takes 2 ps steps: at 5 ps the bias ladder stops at ff 41 ps into the ramp.
save v(vdd) v(vlo) v(vmid) v(vhi)
tran 2p 20n 0 2p uic
let vsupply = -1
let winlow = -1
let winmid = -1
let winhigh = -1
let lowprev = -1
let midprev = -1
let highprev = -1
meas tran vsupply avg v(vdd) from=17.5n to=20n > /dev/null
meas tran winlow avg v(vlo) from=17.5n to=20n > /dev/null
meas tran winmid avg v(vmid) from=17.5n to=20n > /dev/null
meas tran winhigh avg v(vhi) from=17.5n to=20n > /dev/null
meas tran lowprev avg v(vlo) from=15n to=17.5n > /dev/null
meas tran midprev avg v(vmid) from=15n to=17.5n > /dev/null
meas tran highprev avg v(vhi) from=15n to=17.5n > /dev/null
let drift = max(abs(winlow - lowprev), max(abs(winmid - midprev), abs(winhigh - highprev)))
set supplytext = "$&vsupply"
set lowtext = "$&winlow"
set midtext = "$&winmid"
set hightext = "$&winhigh"
set drifttext = "$&drift"
set biasplot = $curplot
setplot const
destroy $biasplot
* without a reset the first stop of the sweep lies in the past of the bias run and is refused
reset
let vsupply = $supplytext
let winlow = $lowtext
let winmid = $midtext
let winhigh = $hightext
let drift = $drifttext
if (winlow le 0) | (winmid le winlow) | (winhigh le winmid) | (drift gt 0.5e-3)
  let failed = failed + 1
  echo "ERROR: bias window out of order or still moving: vlo $&winlow vmid $&winmid vhi $&winhigh drift $&drift"
end

* sweep points: every band at the window ends and VMID, then seven points at the lock band
let quarter = (winhigh - winlow)/4
let vpoint = vector(3)
let vpoint[0] = winlow
let vpoint[1] = winmid
let vpoint[2] = winhigh
let fband = vector(96)*0 - 1
let flock = vector(7)*0 - 1
let vlock = vector(7)
let lockband = -1
let vguess = -1

* The bias clock stops for the sweep, which needs only the window read above: at tt a sweep stop that fell on a
* CKREF edge at 17.6 ns stopped the run with a timestep too small at CKREF.
alter @vck[pulse] = [ 0 0 100p 30p 30p 1.22n 2.5n ]

* ring released at tsel
* Every point is a stop in one transient: the run pauses, VCTRL and the band inputs are altered to ramp from the
* present time, and it resumes. A point is taken once two full periods half a period apart agree within 0.2%.
let tsel = 0.3e-9
let ramp = 20e-12
* halving the step in a check at ff raised band 0 by 0.2% and the least overlap by 1.8 points, fmin and the gain moved under 0.1%
* At 3 ps the run stopped with a timestep too small at SEL at tt (66.7 ns) and ff (1.6 ns), after Newton failed at
* every cut of the step; at 2 ps the ff sweep finished, and so did one at 3 ps with trtol=1. With four times the fins
* in the cells and muxes, 2 ps stopped the same way at ff 2.3 ns in, at the SEL driver, and 1.5 ps finished.
let tmax = 1.5e-12
let tolerance = 2e-3
let maxperiods = 12
let point = 0
let npoint = 103
let band = 0
let bandnow = 0
let vnow = winlow
let period = 0.3e-9
let tstart = tsel + 50e-12
let istart = 0
let done = 0

alter @vctl[pwl] = [ 0 $&winlow 1 $&winlow ]
let t1 = tsel
let t2 = tsel + 30e-12
alter @vseli[pwl] = [ 0 0 $&t1 0 $&t2 $&vsupply ]
alter @vselbi[pwl] = [ 0 0 50e-12 $&vsupply $&t1 $&vsupply $&t2 0 ]
delete all
save v(t4p) v(t4n)
let tnext = tstart + 2*period
if failed eq 0
  stop when time > $&tnext
  tran 10p 1u 0 $&tmax uic
else
  let done = 1
end

* every accepted point also goes to tuning.txt in the run folder, for the datasheet's plot
echo "band vctrl_v freq_ghz" > tuning.txt

let tprev = -1
while done eq 0
  let n = length(time)
  let tnow = time[n-1]
  * a transient that aborted leaves time where it was: stop with an error rather than resume forever
  if tnow le tprev
    let failed = failed + 1
    echo "ERROR: the sweep transient stopped at $&tnow s, band $&bandnow vctrl $&vnow"
    let done = 1
    break
  end
  let tprev = tnow
  let accept = 0
  let count = 0
  let tlast = tstart

  * differential crossings of T4 in both directions since the point began
  if n - istart ge 3
    let m = n - 1
    let ta = time[istart,m-1]
    let tb = time[istart+1,m]
    let da = v(t4p)[istart,m-1] - v(t4n)[istart,m-1]
    let db = v(t4p)[istart+1,m] - v(t4n)[istart+1,m]
    let edge = ((da lt 0)*(db ge 0) + (da gt 0)*(db le 0))*(ta ge tstart)
    let tx = ta - da*(tb - ta)/(db - da + 1 - edge)
    let count = floor(mean(edge)*length(edge) + 0.5)
  end
  if count ge 4
    let c4 = vecmax(edge*tx)
    let c3 = vecmax(edge*(tx lt c4 - 1e-13)*tx)
    let c2 = vecmax(edge*(tx lt c3 - 1e-13)*tx)
    let c1 = vecmax(edge*(tx lt c2 - 1e-13)*tx)
    let period = c4 - c2
    if abs((c4 - c2) - (c3 - c1)) le tolerance*period
      let accept = 1
    end
  end
  if count ge 1
    let tlast = vecmax(edge*tx)
  end

  if accept eq 1
    let freq = 1e-9/period
    if point lt 96
      let fband[point] = freq
    else
      let flock[point - 96] = freq
    end
    echo "band $&bandnow vctrl $&vnow freq_ghz $&freq"
    echo "$&bandnow $&vnow $&freq" >> tuning.txt
    let point = point + 1

    * lock band, with VMID nearest 3.2 GHz as band search leaves it, and its VCTRL for 3.2 GHz from the sweep
    if point eq 96
      let best = 1e9
      let b = 0
      while b lt 32
        if abs(fband[3*b + 1] - 3.2) lt best
          let best = abs(fband[3*b + 1] - 3.2)
          let lockband = b
        end
        let b = b + 1
      end
      let flo = fband[3*lockband]
      let fmid = fband[3*lockband + 1]
      let fhi = fband[3*lockband + 2]
      if lockband - 2*floor(lockband/2) eq 1
        let flo = fband[3*lockband + 2]
        let fhi = fband[3*lockband]
      end
      if (fmid le 3.2) & (flo ge 3.2)
        let vguess = winlow + (winmid - winlow)*(flo - 3.2)/(flo - fmid)
      end
      if (fmid gt 3.2) & (fhi le 3.2)
        let vguess = winmid + (winhigh - winmid)*(fmid - 3.2)/(fmid - fhi)
      end
      * without a lock point the gain figures are left out, so their rows fail, and the sweep figures still print
      if vguess lt 0
        echo "no lock point: band $&lockband does not reach 3.2 GHz inside the window"
        let done = 1
      end
      let vlock[0] = winlow
      let vlock[1] = winlow + quarter
      let vlock[2] = winmid
      let vlock[3] = winhigh - quarter
      let vlock[4] = winhigh
      let vlock[5] = vguess - quarter/4
      let vlock[6] = vguess + quarter/4
    end
    if point ge npoint
      let done = 1
    end

    * next point: bands in order, VCTRL up and down in turn
    if done eq 0
      if point lt 96
        let band = floor(point/3)
        let step = point - 3*band
        if band - 2*floor(band/2) eq 1
          let step = 2 - step
        end
        let vnext = vpoint[step]
      else
        let band = lockband
        let vnext = vlock[point - 96]
      end
      * ramps begin a little after the present time: a breakpoint on the last accepted point stopped the run at tt
      * and ff with a timestep too small
      let tbegin = tnow + 2e-12
      let tend = tbegin + ramp
      if abs(vnext - vnow) gt 1e-6
        alter @vctl[pwl] = [ 0 $&vnow $&tbegin $&vnow $&tend $&vnext ]
      end
      let was = vector(5)
      let now = vector(5)
      let bit = 0
      let weight = 1
      while bit lt 5
        let was[bit] = floor(bandnow/weight) - 2*floor(bandnow/(2*weight))
        let now[bit] = floor(band/weight) - 2*floor(band/(2*weight))
        let weight = 2*weight
        let bit = bit + 1
      end
      let vfrom = vsupply*(1 - was)
      let vto = vsupply*(1 - now)
      let vf = vfrom[0]
      let vt = vto[0]
      if was[0] ne now[0]
        alter @vb0[pwl] = [ 0 $&vf $&tbegin $&vf $&tend $&vt ]
      end
      let vf = vfrom[1]
      let vt = vto[1]
      if was[1] ne now[1]
        alter @vb1[pwl] = [ 0 $&vf $&tbegin $&vf $&tend $&vt ]
      end
      let vf = vfrom[2]
      let vt = vto[2]
      if was[2] ne now[2]
        alter @vb2[pwl] = [ 0 $&vf $&tbegin $&vf $&tend $&vt ]
      end
      let vf = vfrom[3]
      let vt = vto[3]
      if was[3] ne now[3]
        alter @vb3[pwl] = [ 0 $&vf $&tbegin $&vf $&tend $&vt ]
      end
      let vf = vfrom[4]
      let vt = vto[4]
      if was[4] ne now[4]
        alter @vb4[pwl] = [ 0 $&vf $&tbegin $&vf $&tend $&vt ]
      end
      let vnow = vnext
      let bandnow = band
      let tstart = tend + 10e-12
      let istart = n - 1
      let tnext = tstart + 2*period
    end
  else
    let tnext = max(tlast + (4 - min(count, 3))*period*0.51 + 2e-12, tnow + period/8)
    if tnow - tstart gt maxperiods*period
      let failed = failed + 1
      echo "ERROR: no steady period at band $&bandnow vctrl $&vnow"
      let done = 1
    end
  end

  if done eq 0
    delete all
    stop when time > $&tnext
    resume
  end
end

* range and overlap over the bands and the window
let fmin = 1e9
let fmax = 0
let overlap = 1e9
let missing = 0
let b = 0
while b lt 32
  let f3 = fband[3*b,3*b+2]
  let top = vecmax(f3)
  let bottom = vecmin(f3)
  if bottom le 0
    let missing = missing + 1
  end
  let fmax = max(fmax, top)
  let fmin = min(fmin, bottom)
  if b lt 31
    let f3next = fband[3*b+3,3*b+5]
    let narrow = min(top - bottom, vecmax(f3next) - vecmin(f3next))
    let share = -100
    if narrow gt 0
      let share = 100*(vecmax(f3next) - bottom)/narrow
    end
    let overlap = min(overlap, share)
  end
  let b = b + 1
end
if missing gt 0
  let failed = failed + 1
  echo "ERROR: a sweep point has no frequency"
end

* gain at the lock point, and over the quarters of the window, given as positive although the ring slows as VCTRL rises
let kvco = -1
let spread = -1
let vlock = -1
let bandstep = -1
if (failed eq 0) & (vguess gt 0)
  if vecmin(flock) le 0
    let failed = failed + 1
    echo "ERROR: a point at the lock band has no frequency"
  else
    let kvco = (flock[5] - flock[6])/(quarter/2)
    let vlock = vguess - quarter/4 + (flock[5] - 3.2)/kvco
    let slope = (flock[0,3] - flock[1,4])/quarter
    let spread = 100*vecmax(abs(slope - kvco))/kvco
  end
end
if (failed eq 0) & (lockband ge 0)
  let fnear = fband[3*lockband + 1]
  let bandstep = 0
  if lockband gt 0
    let bandstep = 100*(fband[3*lockband - 2]/fnear - 1)
  end
  if lockband lt 31
    let bandstep = max(bandstep, 100*(fnear/fband[3*lockband + 4] - 1))
  end
end

if failed eq 0
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&overlap"
  if kvco gt 0
    echo "kvco_mid_ghz_per_v = $&kvco"
    echo "kvco_spread_pct = $&spread"
    echo "lock_band = $&lockband"
    echo "lock_vctrl_v = $&vlock"
    * the lock band's five points at VLO, the quarters of the window and VHI, for the loop bench's gain
    let k = 0
    while k lt 5
      let fq = flock[k]
      echo -n "lock_q$&k"
      echo "_ghz = $&fq"
      let k = k + 1
    end
  else
    echo "no gain figures: no lock point with a positive gain"
  end
  echo "band_step_pct = $&bandstep"
  echo "vlo_v = $&winlow"
  echo "vmid_v = $&winmid"
  echo "vhi_v = $&winhigh"
  let b = 0
  while b lt 32
    let fb = fband[3*b + 1]
    if b lt 10
      echo -n "band_0$&b"
    else
      echo -n "band_$&b"
    end
    echo "_ghz = $&fb"
    * the sweep runs odd bands from VHI down, so their first point is at VHI
    let flow = fband[3*b]
    let fhigh = fband[3*b + 2]
    if b - 2*floor(b/2) eq 1
      let flow = fband[3*b + 2]
      let fhigh = fband[3*b]
    end
    if b lt 10
      echo -n "band_0$&b"
      echo "_lo_ghz = $&flow"
      echo -n "band_0$&b"
      echo "_hi_ghz = $&fhigh"
    else
      echo -n "band_$&b"
      echo "_lo_ghz = $&flow"
      echo -n "band_$&b"
      echo "_hi_ghz = $&fhigh"
    end
    let b = b + 1
  end
else
  echo "ERROR: line bench failed, no figures"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
