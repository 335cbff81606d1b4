pfd: reset pulse, pulse widths, gain and output skew

.param err1=0
.param tr1={400p-err1}

vdd VDD 0 {vdd}

* reference edge, early by err1
vref REFS 0 pwl(0 0 {tr1} 0 {tr1+30p} {vdd} {tr1+1250p} {vdd} {tr1+1280p} 0)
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

* device under test, sampler as the other load on its inputs
xdut VDD 0 REFI FBI FBEN UP UPB DN DNB pfd
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}
xph VDD 0 REFI FBI FBEN CKREF EARLY OUTWIN phsampler
cw_early EARLY 0 {1f*wl}
cw_outwin OUTWIN 0 {1f*wl}

* pump at 1x with trim code 32, on its own 10 uA reference sink
xlogic0 0 VDD VDD LOGIC0 INVx1_ASAP7_75t_R
xlogic1 0 VDD 0 LOGIC1 INVx1_ASAP7_75t_R
cw_logic0 LOGIC0 0 {1f*wl}
cw_logic1 LOGIC1 0 {1f*wl}
ibias IBIAS 0 10u
vmid VMID 0 {vdd/2}
xpump VDD 0 UP UPB DN DNB LOGIC0 LOGIC1 LOGIC0 LOGIC0 LOGIC0 LOGIC0 LOGIC0 LOGIC0 LOGIC1 IBIAS VMID VCTRL cpump
xfilt VCTRL 0 lfilt
cw_ibias IBIAS 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}
.ic v(VCTRL)=0.35


* a 1 Gohm shunt on every node lets the operating point converge without gmin stepping
.option rshunt=1e9

.control
let tmax = 1p
let vhi = 0.7
let failed = 0
let errors = vector(5)
let errors[0] = 0
let errors[1] = 20
let errors[2] = -20
let errors[3] = 10
let errors[4] = -10
let phase = vector(5)
let difference = vector(5)
let up_width = vector(5)
let dn_width = vector(5)
let overlap = 0
let skew = 0
let run_index = 0
while run_index lt 5
  let shift = errors[run_index] * 1e-12
  alterparam err1 = $&shift
  reset
  tran 0.5p 0.7n 0 $&tmax

  * each pulse edge must come after the window opens
  let t_refi = -1
  let t_fbi = -1
  let up_rise = -1
  let up_fall = -1
  let upb_fall = -1
  let upb_rise = -1
  let dn_rise = -1
  let dn_fall = -1
  let dnb_fall = -1
  let dnb_rise = -1
  meas tran t_refi when v(refi)=0.35 rise=1 > /dev/null
  meas tran t_fbi when v(fbi)=0.35 rise=1 td=0.3n > /dev/null
  meas tran up_rise when v(up)=0.35 rise=1 > /dev/null
  meas tran up_fall when v(up)=0.35 fall=1 > /dev/null
  meas tran upb_fall when v(upb)=0.35 fall=1 > /dev/null
  meas tran upb_rise when v(upb)=0.35 rise=1 > /dev/null
  meas tran dn_rise when v(dn)=0.35 rise=1 > /dev/null
  meas tran dn_fall when v(dn)=0.35 fall=1 > /dev/null
  meas tran dnb_fall when v(dnb)=0.35 fall=1 > /dev/null
  meas tran dnb_rise when v(dnb)=0.35 rise=1 > /dev/null
  let edges = vector(10)
  let edges[0] = t_refi
  let edges[1] = t_fbi
  let edges[2] = up_rise
  let edges[3] = up_fall
  let edges[4] = upb_fall
  let edges[5] = upb_rise
  let edges[6] = dn_rise
  let edges[7] = dn_fall
  let edges[8] = dnb_fall
  let edges[9] = dnb_rise
  if vecmin(edges) lt 0.3n or up_fall le up_rise or dn_fall le dn_rise or upb_rise le upb_fall or dnb_rise le dnb_fall
    echo "ERROR: pfd: edge missing or out of place at $&errors[$&run_index] ps"
    let failed = 1
  end

  let phase[run_index] = (t_fbi - t_refi) * 1e12
  let up_width[run_index] = (up_fall - up_rise) * 1e12
  let dn_width[run_index] = (dn_fall - dn_rise) * 1e12
  let difference[run_index] = up_width[run_index] - dn_width[run_index]
  if run_index eq 0
    let overlap = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
  end
  let pair_skews = vector(4)
  let pair_skews[0] = abs(upb_fall - up_rise)
  let pair_skews[1] = abs(upb_rise - up_fall)
  let pair_skews[2] = abs(dnb_fall - dn_rise)
  let pair_skews[3] = abs(dnb_rise - dn_fall)
  let skew = max(skew, vecmax(pair_skews) * 1e12)
  let run_index = run_index + 1
end

* slope of the width difference against the measured phase error
let phase_mean = mean(phase)
let difference_mean = mean(difference)
let slope = mean((phase - phase_mean) * (difference - difference_mean)) / mean((phase - phase_mean) * (phase - phase_mean))
let gain_error = (slope - 1) * 100
let up_20 = up_width[1]
let dn_20 = dn_width[2]
if overlap le 0
  echo "ERROR: pfd: no up and dn overlap at zero error"
  let failed = 1
end

if failed eq 0
  echo "reset_pulse_ps = $&overlap"
  echo "up_20_ps = $&up_20"
  echo "dn_20_ps = $&dn_20"
  echo "gain_error_pct = $&gain_error"
  echo "up_skew_ps = $&skew"
else
  echo "ERROR: pfd: measurement failed, no figures printed"
end
.endc

.end
