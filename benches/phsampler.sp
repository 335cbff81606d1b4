phsampler: early offset, outwin window and re-arming

* phase error of cycle k is the FB edge after the REF edge at the outputs of replicas F and R, so the
* source shift shk moves it by shk from the error p0 that the run without a shift shows
.param sh1=0 sh2=0 sh3=0
.param tf=176.25p
.param tr1={tf+37p-sh1} tr2={tf+2537p-sh2} tr3={tf+5037p-sh3} tr4={tf+7537p}

vdd VDD 0 {vdd}
vdds VDDS 0 {vdd}
vddp VDDP 0 {vdd}

* reference, three cycles with their own shifts, then one edge to end the last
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

* ring feedback at 3.2 GHz from a dcell4 at band 16 and mid window and its tap buffer, FB source rising at tf + k*312.5p
vfbs FBS 0 pulse({vdd} 0 20p 30p 30p 126.25p 312.5p)
vfbbs FBBS 0 pulse(0 {vdd} 20p 30p 30p 126.25p 312.5p)
rfb FBS FB_IN {200*rfac}
cfb FB_IN 0 {5f*cfac}
rfbb FBBS FBB_IN {200*rfac}
cfbb FBB_IN 0 {5f*cfac}
* stand-ins for dcell3, four times the kit inverter of the unscaled cell, as two INVx2 each
xd3p1 0 VDD FB_IN D3P INVx2_ASAP7_75t_R
xd3p2 0 VDD FB_IN D3P INVx2_ASAP7_75t_R
xd3n1 0 VDD FBB_IN D3N INVx2_ASAP7_75t_R
xd3n2 0 VDD FBB_IN D3N INVx2_ASAP7_75t_R
xd4 VDD 0 D3P D3N D4P D4N VCTRL B0 B0 B0 B0 B4 dcell
xt4 VDD 0 D4P D4N T4P T4N tapbuf
vctrl VCTRL 0 {vdd/2}
xb0 0 VDD VDD B0 INVx1_ASAP7_75t_R
xb4 0 VDD 0 B4 INVx1_ASAP7_75t_R
cw_d3p D3P 0 {1f*wl}
cw_d3n D3N 0 {1f*wl}
cw_d4p D4P 0 {1f*wl}
cw_d4n D4N 0 {1f*wl}
cw_t4p T4P 0 {1f*wl}
cw_t4n T4N 0 {1f*wl}
cw_b0 B0 0 {1f*wl}
cw_b4 B4 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}

* the rest of the dcell4 load, output and divider clock buffers
xq0 VDD 0 T4N T4P CK0 qbuf
xq180 VDD 0 T4P T4N CK180 qbuf
xqd VDD 0 T4P T4N DCKP qbuf
xqdb VDD 0 T4N T4P DCKN qbuf
cl_ck0 CK0 0 {20f*cfac}
cl_ck180 CK180 0 {20f*cfac}
cw_ck0 CK0 0 {1f*wl}
cw_ck180 CK180 0 {1f*wl}
cw_dckp DCKP 0 {1f*wl}
cw_dckn DCKN 0 {1f*wl}

* fben window from the logic, driven with its complement, open from 40 ps before the FB source
* edge until a late REF edge has raised ckref, so the arbiters stay armed either way
vfben FBENS 0 pulse({vdd} 0 {tf-40p} 30p 30p 220p 2.5n)
xfben 0 VDD FBENS FBEN INVx1_ASAP7_75t_R
cw_fben FBEN 0 {1f*wl}

* replica muxes and their receivers
xr VDD 0 REFP REFN 0 VDD VDD 0 REFIP REFIN injmux
xf VDD 0 0 VDD T4N T4P 0 VDD FBIP FBIN injmux
xrr VDD 0 REFIP REFIN REFI receiver
xrf VDD 0 FBIP FBIN FBI receiver
cw_refip REFIP 0 {1f*wl}
cw_refin REFIN 0 {1f*wl}
cw_fbip FBIP 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}
cw_refi REFI 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}

* pfd on the same inputs, pump switch gates as loads, sampler and pfd on their own supplies
xpfd VDDP 0 REFI FBI FBEN UP UPB DN DNB pfd
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}
cl_up UP 0 {2f*cfac}
cl_upb UPB 0 {2f*cfac}
cl_dn DN 0 {2f*cfac}
cl_dnb DNB 0 {2f*cfac}

* sampler and its logic inputs
xdut VDDS 0 REFI FBI FBEN CKREF EARLY OUTWIN phsampler
cw_early EARLY 0 {1f*wl}
cw_outwin OUTWIN 0 {1f*wl}
xle 0 VDD EARLY EARLYL INVx1_ASAP7_75t_R
xlo 0 VDD OUTWIN OUTWINL INVx1_ASAP7_75t_R

* circuit temperature in kelvin, for the noise estimate
btemp TKELVIN 0 v=temper+273.15

* The charge and current tolerances follow the 0.15 fF wire caps of the stacked nodes. Without them
* the first run at ff stopped at the reference edge with "timestep too small" at REF_IN.
.option chgtol=1e-16 abstol=1e-13

* start from these levels, REF low and FB high, without an operating point, which ngspice does not find
* for this deck at -40 C; every node has settled long before the first edge that is measured
.ic v(ref_in)=0 v(refp)=0 v(refn)={vdd} v(fb_in)={vdd} v(fbb_in)=0 v(d3p)=0 v(d3n)={vdd} v(d4p)=0 v(d4n)={vdd}
+ v(t4p)=0 v(t4n)={vdd} v(refip)=0 v(refin)={vdd} v(fbip)={vdd} v(fbin)=0 v(refi)=0 v(fbi)={vdd}
+ v(ck0)={vdd} v(ck180)=0 v(dckp)=0 v(dckn)={vdd} v(fben)=0 v(b0)=0 v(b4)={vdd}

.control
* every vector is made here, before the first run, because a vector made after a run belongs to that
* run's plot and is gone after the next one
let tmax = 1p
let stop = 0.5n
let probe = 0.49n
let failed = 0
let vhi = 0.7
let vmid = 0.35
let p0 = 0
let t_r = -1
let t_f = -1
let node_a = -1
let node_b = -1
let lower = vector(3)
let upper = vector(3)
let edge_errors = vector(3)
let which = 0
let lo = 0
let hi = 0
let err_lower = 0
let err_upper = 0
let found_lower = 0
let found_upper = 0
let step = 0
let shift = 0
let decision = 0
let err_now = 0
let outwin_early = 0
let outwin_late = 0
let beyond = 0
let shift1 = 0
let shift2 = 0
let shift3 = 0
let outwin_valid = 1
let expect_early = vector(3)
let expect_outwin = vector(3)
let cycle = 0
let t_next = -1
let v_early = -1
let v_outwin = -1
let edge_number = 0
let settled = 0
let early_right = 0
let outwin_right = 0
let early_offset = 0
let window = 0
let charge_s = 0
let charge_p = 0
let power = 0
let pfd_power = 0
let t_low = -1
let t_high = -1
let t_open = -1
let aperture = 0
let slew = 0
let kelvin = 0
let gm_in = vector(2)
let gm_n = vector(2)
let gm_p = vector(2)
let density = 0
let arbiter_noise = -1

* phase error of the run without a shift, from the crossings of the replica outputs
alterparam sh1 = 0
reset
tran 0.5p $&stop 0 $&tmax uic
let vhi = mean(v(vdd))
let t_r = -1
let t_f = -1
meas tran t_r when v(refip)=v(refin) rise=1 > /dev/null
meas tran t_f when v(fbip)=v(fbin) rise=1 td=0.1n > /dev/null
if t_r lt 0.1n or t_f lt 0.1n
  echo "ERROR: phsampler: replica edges not found without a shift"
  quit 1
end
let p0 = (t_f - t_r) * 1e12

* decision edges by bisection in phase error, 7 runs each: early, outwin on the late side, outwin on the early side
let lower[0] = -5
let upper[0] = 5
let lower[1] = -80
let upper[1] = -10
let lower[2] = 10
let upper[2] = 80
let which = 0
while which lt 3
  let lo = lower[which]
  let hi = upper[which]
  let err_lower = 0
  let err_upper = 0
  let found_lower = 0
  let found_upper = 0
  let step = 0
  while step lt 7
    let shift = ((lo + hi) / 2 - p0) * 1e-12
    alterparam sh1 = $&shift
    reset
    tran 0.5p $&stop 0 $&tmax uic
    let t_r = -1
    let t_f = -1
    let node_a = -1
    let node_b = -1
    meas tran t_r when v(refip)=v(refin) rise=1 > /dev/null
    meas tran t_f when v(fbip)=v(fbin) rise=1 td=0.1n > /dev/null
    if which eq 0
      meas tran node_a find v(xdut.xr) at=$&probe > /dev/null
      meas tran node_b find v(xdut.xf) at=$&probe > /dev/null
    else
      meas tran node_a find v(xdut.wo) at=$&probe > /dev/null
      meas tran node_b find v(xdut.wi) at=$&probe > /dev/null
    end
    if t_r lt 0.1n or t_f lt 0.1n or node_a lt -0.5 or node_b lt -0.5
      echo "ERROR: phsampler: a measure failed at shift $&shift"
      let failed = 1
    end
    let decision = node_a lt node_b
    let err_now = (t_f - t_r) * 1e12
    * a latch still balanced at the end of the run sits on its edge
    * the late-side outwin edge flips from set to clear as the error rises, the others from clear to set
    if abs(node_a - node_b) lt 0.1 * vhi
      let err_lower = err_now
      let err_upper = err_now
      let found_lower = 1
      let found_upper = 1
      let step = 7
    else
      if (which eq 1 and decision eq 0) or (which ne 1 and decision eq 1)
        let hi = (lo + hi) / 2
        let err_upper = err_now
        let found_upper = 1
      else
        let lo = (lo + hi) / 2
        let err_lower = err_now
        let found_lower = 1
      end
      let step = step + 1
    end
  end
  if found_lower eq 0 or found_upper eq 0
    echo "ERROR: phsampler: decision edge $&which outside its bracket"
    let failed = 1
  end
  let edge_errors[which] = (err_lower + err_upper) / 2
  let which = which + 1
end

* re-arming over three cycles, outside the window late, inside, outside early
* each result must be settled and right at the rising ckref edge after its capture
let outwin_early = edge_errors[2]
let outwin_late = -edge_errors[1]
let beyond = max(outwin_early, outwin_late) + 15
let shift1 = (-beyond - p0) * 1e-12
let shift2 = (0 - p0) * 1e-12
let shift3 = (beyond - p0) * 1e-12
alterparam sh1 = $&shift1
alterparam sh2 = $&shift2
alterparam sh3 = $&shift3
reset
tran 0.5p 7.8n 0 $&tmax uic
* supplies over the middle reference cycle, the comparison inside the window
meas tran charge_s integ i(vdds) from=2.5n to=5n > /dev/null
meas tran charge_p integ i(vddp) from=2.5n to=5n > /dev/null
let power = -charge_s * vhi / 2.5n * 1e6
let pfd_power = -charge_p * vhi / 2.5n * 1e6
let outwin_valid = 1
let expect_early[0] = 0
let expect_early[1] = -1
let expect_early[2] = 1
let expect_outwin[0] = 1
let expect_outwin[1] = 0
let expect_outwin[2] = 1
let vmid = vhi / 2
let cycle = 0
while cycle lt 3
  let t_next = -1
  let v_early = -1
  let v_outwin = -1
  let edge_number = cycle + 2
  meas tran t_next when v(ckref)=$&vmid rise=$&edge_number > /dev/null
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

* arbiter noise, in a run at the flip of EARLY
* ngspice has no device noise in a transient and finds no operating point for this deck, so .noise cannot
* run here. The thermal noise of the request, regeneration and cross pairs (4kT gm each, gamma taken as 1)
* is referred to REFI through the request pair's gm, averaged over the race from REFI crossing 20% of the
* supply until the mean of xr and xf falls to 0.6 VDD, integrated over that time (a bandwidth of one over
* twice it), and turned into time by the 20% to 80% slope of REFI.
let shift1 = (edge_errors[0] - p0) * 1e-12
alterparam sh1 = $&shift1
alterparam sh2 = 0
alterparam sh3 = 0
reset
save all @n.xdut.nsn3[gm] @n.xdut.nsn4[gm] @n.xdut.nsn1[gm] @n.xdut.nsn2[gm] @n.xdut.nsp3[gm] @n.xdut.nsp4[gm]
tran 0.5p $&stop 0 $&tmax uic
let t_low = -1
let t_high = -1
let t_open = -1
let level = 0.2 * vhi
meas tran t_low when v(refi)=$&level rise=1 td=0.1n > /dev/null
let level = 0.8 * vhi
meas tran t_high when v(refi)=$&level rise=1 td=0.1n > /dev/null
let race_mean = (v(xdut.xr) + v(xdut.xf)) / 2
let level = 0.6 * vhi
meas tran t_open when race_mean=$&level fall=1 td=$&t_low > /dev/null
if t_low lt 0.1n or t_high le t_low or t_open le t_low
  echo "ERROR: phsampler: the race at the flip of EARLY was not measured"
  let failed = 1
else
  let aperture = t_open - t_low
  let slew = 0.6 * vhi / (t_high - t_low)
  let kelvin = -1
  let g1 = -1
  let g2 = -1
  let g3 = -1
  let g4 = -1
  let g5 = -1
  let g6 = -1
  meas tran kelvin find v(tkelvin) at=$&t_low > /dev/null
  meas tran g1 avg @n.xdut.nsn3[gm] from=$&t_low to=$&t_open > /dev/null
  meas tran g2 avg @n.xdut.nsn4[gm] from=$&t_low to=$&t_open > /dev/null
  meas tran g3 avg @n.xdut.nsn1[gm] from=$&t_low to=$&t_open > /dev/null
  meas tran g4 avg @n.xdut.nsn2[gm] from=$&t_low to=$&t_open > /dev/null
  meas tran g5 avg @n.xdut.nsp3[gm] from=$&t_low to=$&t_open > /dev/null
  meas tran g6 avg @n.xdut.nsp4[gm] from=$&t_low to=$&t_open > /dev/null
  if kelvin lt 200 or g1 le 0 or g2 le 0 or g3 lt 0 or g4 lt 0 or g5 lt 0 or g6 lt 0
    echo "ERROR: phsampler: temperature or transconductance at the race not measured"
    let failed = 1
  else
    let density = 4 * 1.380649e-23 * kelvin * ((g1 + g3 + g5) / (g1 * g1) + (g2 + g4 + g6) / (g2 * g2))
    let arbiter_noise = sqrt(density / (2 * aperture)) / slew
  end
end

if failed eq 0
  let early_offset = edge_errors[0]
  let window = min(outwin_early, outwin_late)
  echo "early_offset_ps = $&early_offset"
  echo "outwin_early_ps = $&outwin_early"
  echo "outwin_late_ps = $&outwin_late"
  echo "window_ps = $&window"
  echo "outwin_valid = $&outwin_valid"
  echo "power_uw = $&power"
  echo "pfd_power_uw = $&pfd_power"
  let arbiter_noise_ps = 1e12 * arbiter_noise
  let arbiter_aperture_ps = 1e12 * aperture
  echo "arbiter_noise_ps = $&arbiter_noise_ps"
  echo "arbiter_aperture_ps = $&arbiter_aperture_ps"
else
  echo "ERROR: phsampler: measurement failed, no figures printed"
  quit 1
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc
.end
