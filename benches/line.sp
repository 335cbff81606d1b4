heimux delay line, free-running tuning range

.include spice/dline.sp

.param tp=1n
.param tsel=0.3n

vdd VDD 0 pwl(0 0 50p {vdd})

* reference held static
vrefp REFP 0 pwl(0 0 50p {vdd})
vrefn REFN 0 0

* select and band bits through kit inverters, inputs complemented
vseli SELI 0 pwl(0 0 {tsel} 0 {tsel+30p} {vdd})
vselbi SELBI 0 pwl(0 0 50p {vdd} {tsel} {vdd} {tsel+30p} 0)
xisel 0 VDD SELI SEL INVx1_ASAP7_75t_R
xiselb 0 VDD SELBI SELB INVx1_ASAP7_75t_R
vb0 BI0 0 {vdd}
vb1 BI1 0 {vdd}
vb2 BI2 0 {vdd}
vb3 BI3 0 {vdd}
vb4 BI4 0 {vdd}
xib0 0 VDD BI0 B0 INVx1_ASAP7_75t_R
xib1 0 VDD BI1 B1 INVx1_ASAP7_75t_R
xib2 0 VDD BI2 B2 INVx1_ASAP7_75t_R
xib3 0 VDD BI3 B3 INVx1_ASAP7_75t_R
xib4 0 VDD BI4 B4 INVx1_ASAP7_75t_R

* control voltage steps, one plateau per point: low, mid and high end of the window, then a quarter and three quarters up
.param vlo=0.25
.param vhi={vdd-0.25}
vctl VCTRL 0 pwl(0 {vlo} {tsel+tp} {vlo} {tsel+tp+20p} {(vlo+vhi)/2} {tsel+2*tp} {(vlo+vhi)/2}
+ {tsel+2*tp+20p} {vhi} {tsel+3*tp} {vhi} {tsel+3*tp+20p} {0.75*vlo+0.25*vhi}
+ {tsel+4*tp} {0.75*vlo+0.25*vhi} {tsel+4*tp+20p} {0.25*vlo+0.75*vhi})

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

* at the default reltol or a 5 ps step the transient stops with a timestep too small on SEL or a mux pass-gate node
* reltol=1e-4 with a 2 ps step runs clean
.option reltol=1e-4

.control
set noaskquit
let vsupply = 0
let vlo = 0.25
let tsel = 0.3e-9
let settle = 0.15e-9
let tmax = 2e-12
let vpoints = vector(5)
let flo = vector(32)*0
let fmid = vector(32)*0
let fhi = vector(32)*0
let f5 = vector(5)*0
let failed = 0
let lockband = -1

* one run per band, then one more at the lock band for the gain
let run = 0
while run lt 33
  let band = run
  let npoint = 3
  if run eq 32
    let band = lockband
    let npoint = 5
  end
  if band lt 0
    break
  end

  * each plateau holds more than two periods of its band
  let tplat = 0.7e-9 + 0.031e-9*band
  set tpv = "$&tplat"
  alterparam tp = $tpv
  reset
  let bit = 0
  let weight = 1
  while (bit lt 5) & (run gt 0)
    let on = floor(band/weight) - 2*floor(band/(2*weight))
    let vin = vsupply*(1 - on)
    set bitv = "$&bit"
    set vinv = "$&vin"
    alter vb$bitv dc = $vinv
    let weight = 2*weight
    let bit = bit + 1
  end
  let tstop = tsel + npoint*tplat + 25e-12
  set tstopv = "$&tstop"
  set tmaxv = "$&tmax"
  tran 1p $tstopv 0 $tmaxv uic
  set tranplot = $curplot

  * the first run leaves the band inputs at their default {vdd}, and gives the supply for the rest
  if run eq 0
    let supply = vecmax(v(vdd))
    set supplyv = "$&supply"
    setplot const
    let vsupply = $supplyv
    let vhi = vsupply - 0.25
    let vpoints[0] = vlo
    let vpoints[1] = (vlo + vhi)/2
    let vpoints[2] = vhi
    let vpoints[3] = 0.75*vlo + 0.25*vhi
    let vpoints[4] = 0.25*vlo + 0.75*vhi
    setplot $tranplot
  end

  * rising crossings of T4P over T4N, interpolated between time points
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let da = v(t4p)[0,n-2] - v(t4n)[0,n-2]
  let db = v(t4p)[1,n-1] - v(t4n)[1,n-1]
  let edge = (da lt 0)*(db ge 0)
  let tx = ta - da*(tb - ta)/(db - da + 1 - edge)
  setplot const

  let point = 0
  while point lt npoint
    let from = tsel + point*tplat + settle
    let to = tsel + (point + 1)*tplat
    set fromv = "$&from"
    set tov = "$&to"
    setplot $tranplot
    let rise = edge*(ta ge $fromv)*(tb le $tov)
    let count = floor(mean(rise)*length(rise) + 0.5)
    let freq = -1
    if count ge 2
      let tfirst = vecmin(rise*tx + 1 - rise)
      let tlast = vecmax(rise*tx)
      let freq = 1e-9*(count - 1)/(tlast - tfirst)
    end
    set freqv = "$&freq"
    setplot const
    let freq = $freqv
    let vc = vpoints[point]
    set bandv = "$&band"
    set vcv = "$&vc"
    if freq lt 0
      let failed = failed + 1
      echo "ERROR: no period at band $bandv vctrl $vcv"
    end
    echo "band $bandv vctrl $vcv freq_ghz $freqv"
    if run lt 32
      if point eq 0
        let flo[band] = freq
      end
      if point eq 1
        let fmid[band] = freq
      end
      if point eq 2
        let fhi[band] = freq
      end
    else
      let f5[point] = freq
    end
    let point = point + 1
  end
  destroy $tranplot

  * lock band: 3.2 GHz inside its span, mid-window point nearest to it
  if run eq 31
    let best = 1e9
    let b = 0
    while b lt 32
      if (flo[b] ge 3.2) & (fhi[b] le 3.2) & (abs(fmid[b] - 3.2) lt best)
        let best = abs(fmid[b] - 3.2)
        let lockband = b
      end
      let b = b + 1
    end
    if lockband lt 0
      let failed = failed + 1
      echo "ERROR: no band holds 3.2 GHz inside the window"
    end
  end
  let run = run + 1
end

* range and overlap
let fmax = 0
let fmin = 1e9
let overlap = 1e9
let b = 0
while b lt 32
  let top = max(max(flo[b], fmid[b]), fhi[b])
  let bottom = min(min(flo[b], fmid[b]), fhi[b])
  if top gt fmax
    let fmax = top
  end
  if bottom lt fmin
    let fmin = bottom
  end
  if b lt 31
    let topnext = max(max(flo[b+1], fmid[b+1]), fhi[b+1])
    let bottomnext = min(min(flo[b+1], fmid[b+1]), fhi[b+1])
    let narrow = min(top - bottom, topnext - bottomnext)
    if narrow gt 0
      let share = 100*(topnext - bottom)/narrow
    else
      let share = -100
    end
    if share lt overlap
      let overlap = share
    end
  end
  let b = b + 1
end

* gain at the lock band over four quarters of the window, given as a positive number although the ring slows as VCTRL rises
let kvco = -1
let spread = -1
let vlock = -1
if lockband ge 0
  let quarter = (vhi - vlo)/4
  let k1 = (f5[0] - f5[3])/quarter
  let k2 = (f5[3] - f5[1])/quarter
  let k3 = (f5[1] - f5[4])/quarter
  let k4 = (f5[4] - f5[2])/quarter
  let kvco = (f5[3] - f5[4])/(2*quarter)
  if kvco gt 0
    let kmax = max(max(k1, k2), max(k3, k4))
    let kmin = min(min(k1, k2), min(k3, k4))
    let spread = 100*max(kmax - kvco, kvco - kmin)/kvco
    let vlock = vpoints[1] + (f5[1] - 3.2)/kvco
  end
end

if (failed eq 0) & (kvco gt 0)
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&overlap"
  echo "lock_band = $&lockband"
  echo "lock_vctrl_v = $&vlock"
  echo "kvco_mid_ghz_per_v = $&kvco"
  echo "kvco_spread_pct = $&spread"
else
  echo "ERROR: line bench failed, no figures"
end
.endc

.end
