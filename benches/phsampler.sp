phsampler: early offset, outwin window and re-arming

.param err1=0 err2=0 err3=0
.param tr1={400p-err1} tr2={2900p-err2} tr3={5400p-err3} tr4=7900p

vdd VDD 0 {vdd}

* reference, three cycles with their own phase errors, then one edge to end the last
vref REFS 0 pwl(0 0 {tr1} 0 {tr1+30p} {vdd} {tr1+1250p} {vdd} {tr1+1280p} 0
+ {tr2} 0 {tr2+30p} {vdd} {tr2+1250p} {vdd} {tr2+1280p} 0
+ {tr3} 0 {tr3+30p} {vdd} {tr3+1250p} {vdd} {tr3+1280p} 0
+ {tr4} 0 {tr4+30p} {vdd})
rref REFS REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}
xrefbuf VDD 0 REF_IN REFP REFN REFT CKREF refbuf
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
cw_ckref CKREF 0 {1f*wl}

* other ckref loads (vcwin, bias, logic)
cl_ckref CKREF 0 {4f*cfac}

* ring feedback at 3.2 GHz from kit inverters in place of dcell4
vfbs FBS 0 pulse(0 {vdd} 84p 30p 30p 126.25p 312.5p)
vfbbs FBBS 0 pulse({vdd} 0 84p 30p 30p 126.25p 312.5p)
rfb FBS FB_IN {200*rfac}
cfb FB_IN 0 {5f*cfac}
rfbb FBBS FBB_IN {200*rfac}
cfbb FBB_IN 0 {5f*cfac}
xfn1 0 VDD FB_IN FBX INVx1_ASAP7_75t_R
xfn2 0 VDD FBX T4N INVx2_ASAP7_75t_R
xfp1 0 VDD FBB_IN FBBX INVx1_ASAP7_75t_R
xfp2 0 VDD FBBX T4P INVx2_ASAP7_75t_R
cw_fbx FBX 0 {0.15f*wl}
cw_fbbx FBBX 0 {0.15f*wl}
cw_t4p T4P 0 {1f*wl}
cw_t4n T4N 0 {1f*wl}

* fben window from the logic, driven with its complement
vfben FBENS 0 pulse({vdd} 0 0.34n 30p 30p 140p 2.5n)
xfben 0 VDD FBENS FBEN INVx1_ASAP7_75t_R
cw_fben FBEN 0 {1f*wl}

* replica muxes
xr VDD 0 REFP REFN 0 VDD VDD 0 REFI REFIN injmux
xf VDD 0 0 VDD T4N T4P 0 VDD FBI FBIN injmux
cw_refi REFI 0 {1f*wl}
cw_refin REFIN 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}

* pfd on the same inputs, pump switch gates as loads
xpfd VDD 0 REFI FBI FBEN UP UPB DN DNB pfd
cl_up UP 0 {2f*cfac}
cl_upb UPB 0 {2f*cfac}
cl_dn DN 0 {2f*cfac}
cl_dnb DNB 0 {2f*cfac}

* sampler and its logic inputs
xdut VDD 0 REFI FBI FBEN CKREF EARLY OUTWIN phsampler
cw_early EARLY 0 {1f*wl}
cw_outwin OUTWIN 0 {1f*wl}
xle 0 VDD EARLY EARLYL INVx1_ASAP7_75t_R
xlo 0 VDD OUTWIN OUTWINL INVx1_ASAP7_75t_R

* a 1 Gohm shunt on every node lets the operating point converge without gmin stepping
.option rshunt=1e9

.control
let tmax = 1p
let vhi = 0.7
let failed = 0

* decision edges by bisection on the arbiter nodes, which settle within 150 ps of the edges
* bracket of each edge in ps of reference shift: early, outwin low, outwin high
let lower = vector(3)
let upper = vector(3)
let lower[0] = -10
let upper[0] = 10
let lower[1] = -40
let upper[1] = -10
let lower[2] = 10
let upper[2] = 40
let edge_errors = vector(3)
let err_lower = 0
let err_upper = 0
let shift = 0
let decision = 0
let which = 0
let step = 0
while which lt 3
  let lo = lower[which]
  let hi = upper[which]
  let err_lower = 0
  let err_upper = 0
  let step = 0
  while step lt 5
    let shift = (lo + hi) / 2 * 1e-12
    alterparam err1 = $&shift
    reset
    tran 0.5p 0.62n 0 $&tmax
    let t_refi = -1
    let t_fbi = -1
    let node_a = -1
    let node_b = -1
    meas tran t_refi when v(refi)=0.35 rise=1 > /dev/null
    meas tran t_fbi when v(fbi)=0.35 rise=1 td=0.3n > /dev/null
    if which eq 0
      meas tran node_a find v(xdut.xr) at=0.61n > /dev/null
      meas tran node_b find v(xdut.xf) at=0.61n > /dev/null
    else
      meas tran node_a find v(xdut.wo) at=0.61n > /dev/null
      meas tran node_b find v(xdut.wi) at=0.61n > /dev/null
    end
    if t_refi lt 0.3n or t_fbi lt 0.3n or node_a lt -0.5 or node_b lt -0.5
      echo "ERROR: phsampler: a measure failed at shift $&shift"
      let failed = 1
    end
    if abs(node_a - node_b) lt 0.8 * vhi
      echo "ERROR: phsampler: arbiter unresolved at shift $&shift"
      let failed = 1
    end
    let decision = node_a lt node_b
    let err_now = (t_fbi - t_refi) * 1e12
    * outwin's low edge flips from set to clear as the shift rises, the others from clear to set
    if (which eq 1 and decision eq 0) or (which ne 1 and decision eq 1)
      let hi = (lo + hi) / 2
      let err_upper = err_now
    else
      let lo = (lo + hi) / 2
      let err_lower = err_now
    end
    let step = step + 1
  end
  if lo eq lower[which] or hi eq upper[which]
    echo "ERROR: phsampler: decision edge $&which outside its bracket"
    let failed = 1
  end
  let edge_errors[which] = (err_lower + err_upper) / 2
  let which = which + 1
end
* re-arming over three cycles at -40, 0 and +40 ps
* each result must be settled and right at the rising ckref edge after its capture
alterparam err1 = -40p
alterparam err2 = 0
alterparam err3 = 40p
reset
tran 0.5p 7.96n 0 $&tmax
let outwin_valid = 1
let expect_early = vector(3)
let expect_early[0] = 0
let expect_early[1] = -1
let expect_early[2] = 1
let expect_outwin = vector(3)
let expect_outwin[0] = 1
let expect_outwin[1] = 0
let expect_outwin[2] = 1
let cycle = 0
while cycle lt 3
  let t_next = -1
  let v_early = -1
  let v_outwin = -1
  let edge_number = cycle + 2
  meas tran t_next when v(ckref)=0.35 rise=$&edge_number > /dev/null
  if t_next lt 0
    echo "ERROR: phsampler: ckref edge $&edge_number not found"
    let failed = 1
  else
    meas tran v_early find v(early) at=$&t_next > /dev/null
    meas tran v_outwin find v(outwin) at=$&t_next > /dev/null
    let settled = (v_early lt 0.1*vhi or v_early gt 0.9*vhi) and (v_outwin lt 0.1*vhi or v_outwin gt 0.9*vhi)
    let early_right = expect_early[cycle] lt 0 or (v_early gt vhi/2) eq expect_early[cycle]
    let outwin_right = (v_outwin gt vhi/2) eq expect_outwin[cycle]
    if v_early lt -0.5 or v_outwin lt -0.5
      echo "ERROR: phsampler: outputs not measured in cycle $&cycle"
      let failed = 1
    end
    if not (settled and early_right and outwin_right)
      echo "phsampler: cycle $&cycle wrong or unsettled, early $&v_early V, outwin $&v_outwin V"
      let outwin_valid = 0
    end
  end
  let cycle = cycle + 1
end

if failed eq 0
  let early_offset = edge_errors[0]
  let outwin_low = edge_errors[1]
  let outwin_high = edge_errors[2]
  let window = min(abs(outwin_low), abs(outwin_high))
  echo "early_offset_ps = $&early_offset"
  echo "outwin_low_ps = $&outwin_low"
  echo "outwin_high_ps = $&outwin_high"
  echo "window_ps = $&window"
  echo "outwin_valid = $&outwin_valid"
else
  echo "ERROR: phsampler: measurement failed, no figures printed"
end
.endc
.end
