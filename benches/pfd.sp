pfd: reset pulse, pulse widths, gain and output skew

* phase error is the FB edge after the REF edge at the outputs of replicas F and R, so the source
* shift sh1 moves it by sh1 from the error p0 that the run without a shift shows
.param sh1=0
.param tf=176.25p
.param tr1={tf+37p-sh1}

vdd VDD 0 {vdd}

* reference edge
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
* T4 carries the line's wire and the top level's
cw_t4p T4P 0 {2f*wl}
cw_t4n T4N 0 {2f*wl}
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

* fben and select window from the logic, driven with its complement
* select drivers four times the kit inverter, as for the scaled select gates of mux A
vfben FBENS 0 pulse({vdd} 0 {tf-40p} 30p 30p 220p 2.5n)
vselbs SELBS 0 pulse(0 {vdd} {tf-40p} 30p 30p 220p 2.5n)
xfben 0 VDD FBENS FBEN INVx1_ASAP7_75t_R
xsel1 0 VDD FBENS SEL INVx2_ASAP7_75t_R
xsel2 0 VDD FBENS SEL INVx2_ASAP7_75t_R
xselb1 0 VDD SELBS SELB INVx2_ASAP7_75t_R
xselb2 0 VDD SELBS SELB INVx2_ASAP7_75t_R
cw_fben FBEN 0 {1f*wl}
cw_sel SEL 0 {1f*wl}
cw_selb SELB 0 {1f*wl}

* mux A on REF and T4, into dcell1 and dcell2
xa VDD 0 REFP REFN T4N T4P SEL SELB AP AN injmux
xd1 VDD 0 AP AN D1P D1N VCTRL B0 B0 B0 B0 B4 dcell
xd2 VDD 0 D1P D1N D2P D2N VCTRL B0 B0 B0 B0 B4 dcell
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_d1p D1P 0 {1f*wl}
cw_d1n D1N 0 {1f*wl}
cw_d2p D2P 0 {1f*wl}
cw_d2n D2N 0 {1f*wl}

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
xpump VDD 0 UP UPB DN DNB LOGIC0 LOGIC1 LOGIC0 LOGIC0 LOGIC0 LOGIC0 LOGIC0 LOGIC0 LOGIC1 IBIAS VMID VCTRLP cpump
xfilt VCTRLP 0 lfilt
cw_ibias IBIAS 0 {1f*wl}
cw_vctrlp VCTRLP 0 {1f*wl}

* The charge and current tolerances follow the 0.15 fF wire caps of the stacked nodes. Without them
* the first run at ff stopped at the reference edge with "timestep too small" at REF_IN.
.option chgtol=1e-16 abstol=1e-13

* start from these levels, REF low and FB high, without an operating point, which ngspice does not find
* for this deck at -40 C; every node has settled long before the first edge that is measured
.ic v(ref_in)=0 v(refp)=0 v(refn)={vdd} v(fb_in)={vdd} v(fbb_in)=0 v(d3p)=0 v(d3n)={vdd} v(d4p)=0 v(d4n)={vdd}
+ v(t4p)=0 v(t4n)={vdd} v(refip)=0 v(refin)={vdd} v(fbip)={vdd} v(fbin)=0 v(refi)=0 v(fbi)={vdd}
+ v(ck0)={vdd} v(ck180)=0 v(dckp)=0 v(dckn)={vdd} v(fben)=0 v(b0)=0 v(b4)={vdd} v(vctrlp)=0.35
+ v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(logic0)=0 v(logic1)={vdd}
+ v(sel)=0 v(selb)={vdd} v(ap)={vdd} v(an)=0 v(d1p)={vdd} v(d1n)=0 v(d2p)={vdd} v(d2n)=0

.control
* every vector is made here, before the first run, because a vector made after a run belongs to that
* run's plot and is gone after the next one
let tmax = 1p
let stop = 0.55n
let failed = 0
let vmid = 0.35
let p0 = 0
let t_r = -1
let t_f = -1
let errors = vector(5)
let phase = vector(5)
let difference = vector(5)
let up_width = vector(5)
let dn_width = vector(5)
let overlap = 0
let skew = 0
let run_index = 0
let shift = 0
let up_rise = -1
let up_fall = -1
let upb_fall = -1
let upb_rise = -1
let dn_rise = -1
let dn_fall = -1
let dnb_fall = -1
let dnb_rise = -1
let edges = vector(10)
let pair_skews = vector(4)
let phase_mean = 0
let difference_mean = 0
let slope = 0
let gain_error = 0
let up_20 = 0
let dn_20 = 0

* phase error of the run without a shift, from the crossings of the replica outputs
alterparam sh1 = 0
reset
tran 0.5p $&stop 0 $&tmax uic
if time[length(time) - 1] lt stop - 1p
  echo "ERROR: pfd: the run without a shift stopped early"
  quit 1
end
let vmid = mean(v(vdd)) / 2
let t_r = -1
let t_f = -1
meas tran t_r when v(refip)=v(refin) rise=1 > /dev/null
meas tran t_f when v(fbip)=v(fbin) rise=1 td=0.1n > /dev/null
if t_r lt 0.1n or t_f lt 0.1n
  echo "ERROR: pfd: replica edges not found without a shift"
  quit 1
end
let p0 = (t_f - t_r) * 1e12

let errors[0] = 0
let errors[1] = 20
let errors[2] = -20
let errors[3] = 10
let errors[4] = -10
let run_index = 0
while run_index lt 5
  let shift = (errors[run_index] - p0) * 1e-12
  alterparam sh1 = $&shift
  reset
  tran 0.5p $&stop 0 $&tmax uic
  if time[length(time) - 1] lt stop - 1p
    echo "ERROR: pfd: the run at $&errors[$&run_index] ps stopped early"
    let failed = 1
  end

  * each pulse edge must come after the window opens
  let t_r = -1
  let t_f = -1
  let up_rise = -1
  let up_fall = -1
  let upb_fall = -1
  let upb_rise = -1
  let dn_rise = -1
  let dn_fall = -1
  let dnb_fall = -1
  let dnb_rise = -1
  meas tran t_r when v(refip)=v(refin) rise=1 > /dev/null
  meas tran t_f when v(fbip)=v(fbin) rise=1 td=0.1n > /dev/null
  meas tran up_rise when v(up)=$&vmid rise=1 td=0.1n > /dev/null
  meas tran up_fall when v(up)=$&vmid fall=1 td=0.1n > /dev/null
  meas tran upb_fall when v(upb)=$&vmid fall=1 td=0.1n > /dev/null
  meas tran upb_rise when v(upb)=$&vmid rise=1 td=0.1n > /dev/null
  meas tran dn_rise when v(dn)=$&vmid rise=1 td=0.1n > /dev/null
  meas tran dn_fall when v(dn)=$&vmid fall=1 td=0.1n > /dev/null
  meas tran dnb_fall when v(dnb)=$&vmid fall=1 td=0.1n > /dev/null
  meas tran dnb_rise when v(dnb)=$&vmid rise=1 td=0.1n > /dev/null
  let edges[0] = t_r
  let edges[1] = t_f
  let edges[2] = up_rise
  let edges[3] = up_fall
  let edges[4] = upb_fall
  let edges[5] = upb_rise
  let edges[6] = dn_rise
  let edges[7] = dn_fall
  let edges[8] = dnb_fall
  let edges[9] = dnb_rise
  if vecmin(edges) lt 0.1n or up_fall le up_rise or dn_fall le dn_rise or upb_rise le upb_fall or dnb_rise le dnb_fall
    echo "ERROR: pfd: edge missing or out of place at $&errors[$&run_index] ps"
    let failed = 1
  end

  let phase[run_index] = (t_f - t_r) * 1e12
  let up_width[run_index] = (up_fall - up_rise) * 1e12
  let dn_width[run_index] = (dn_fall - dn_rise) * 1e12
  let difference[run_index] = up_width[run_index] - dn_width[run_index]
  if run_index eq 0
    let overlap = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
  end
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
  quit 1
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
