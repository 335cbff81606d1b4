injmux replica skew: mux A against replicas R and F

vdd VDD 0 {vdd}

* reference edge, 400 MHz with REF_IN edges
* refbuf.sp is still a stub, so two kit inverters on each side stand in for its output stage
vrefs REFS 0 pulse(0 {vdd} 0.7735n 30p 30p 1.22n 2.5n)
vrefbs REFBS 0 pulse({vdd} 0 0.7735n 30p 30p 1.22n 2.5n)
rref REFS REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}
rrefb REFBS REFB_IN {200*rfac}
crefb REFB_IN 0 {5f*cfac}
xrp1 0 VDD REF_IN REFX INVx1_ASAP7_75t_R
xrp2 0 VDD REFX REFP INVx2_ASAP7_75t_R
xrn1 0 VDD REFB_IN REFBX INVx1_ASAP7_75t_R
xrn2 0 VDD REFBX REFN INVx2_ASAP7_75t_R
cw_refx REFX 0 {0.15f*wl}
cw_refbx REFBX 0 {0.15f*wl}
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}

* ring feedback at 3.2 GHz, T4N rising at 0.5n + k*312.5p
* dcell.sp is still a stub, so kit inverters stand in for dcell4 and give it similar edges
vfbs FBS 0 pulse(0 {vdd} 0.1455n 30p 30p 126.25p 312.5p)
vfbbs FBBS 0 pulse({vdd} 0 0.1455n 30p 30p 126.25p 312.5p)
rfb FBS FB_IN {200*rfac}
cfb FB_IN 0 {5f*cfac}
rfbb FBBS FBB_IN {200*rfac}
cfbb FBB_IN 0 {5f*cfac}
xfn1 0 VDD FB_IN FBX INVx1_ASAP7_75t_R
xfn2 0 VDD FBX T4N INVx1_ASAP7_75t_R
xfp1 0 VDD FBB_IN FBBX INVx1_ASAP7_75t_R
xfp2 0 VDD FBBX T4P INVx1_ASAP7_75t_R
cw_fbx FBX 0 {0.15f*wl}
cw_fbbx FBBX 0 {0.15f*wl}
cw_t4p T4P 0 {1f*wl}
cw_t4n T4N 0 {1f*wl}

* select window of mux A around the T4N edge at 0.8125n
* driven through kit inverters from the complement, as from the logic
vsels SELS 0 pulse({vdd} 0 0.715n 30p 30p 150p 2.5n)
vselbs SELBS 0 pulse(0 {vdd} 0.715n 30p 30p 150p 2.5n)
xsel 0 VDD SELS SEL INVx1_ASAP7_75t_R
xselb 0 VDD SELBS SELB INVx1_ASAP7_75t_R
cw_sel SEL 0 {1f*wl}
cw_selb SELB 0 {1f*wl}

* mux A and its replicas
xa VDD 0 REFP REFN T4N T4P SEL SELB AP AN injmux
xr VDD 0 REFP REFN 0 VDD VDD 0 REFI REFIN injmux
xf VDD 0 0 VDD T4N T4P 0 VDD FBI FBIN injmux
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_refi REFI 0 {1f*wl}
cw_refin REFIN 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}

* dcell1 input stand-in on A, an nmos pair into a cross-coupled pmos load
* dcell.sp is still a stub, so this gives A the gate load of four nmos fins per side
nla DLN AP 0 0 nmos_rvt L=20n nfin=4
nlb DLP AN 0 0 nmos_rvt L=20n nfin=4
nlc DLN DLP VDD VDD pmos_rvt L=20n nfin=2
nld DLP DLN VDD VDD pmos_rvt L=20n nfin=2
cw_dln DLN 0 {0.15f*wl}
cw_dlp DLP 0 {0.15f*wl}

* pfd and phsampler stand-ins on REFI and FBI
* pfd.sp and phsampler.sp are still stubs, so two one-fin inverters each give the same gate area as a dcell input
nri1 RI1 REFI 0 0 nmos_rvt L=20n nfin=1
npri1 RI1 REFI VDD VDD pmos_rvt L=20n nfin=1
nri2 RI2 REFI 0 0 nmos_rvt L=20n nfin=1
npri2 RI2 REFI VDD VDD pmos_rvt L=20n nfin=1
nfi1 FI1 FBI 0 0 nmos_rvt L=20n nfin=1
npfi1 FI1 FBI VDD VDD pmos_rvt L=20n nfin=1
nfi2 FI2 FBI 0 0 nmos_rvt L=20n nfin=1
npfi2 FI2 FBI VDD VDD pmos_rvt L=20n nfin=1
cw_ri1 RI1 0 {0.15f*wl}
cw_ri2 RI2 0 {0.15f*wl}
cw_fi1 FI1 0 {0.15f*wl}
cw_fi2 FI2 0 {0.15f*wl}

.tran 0.25p 1.3n 0 0.5p

.control
run
let vhalf = mean(v(vdd)) / 2

* rising crossings of each probe, interpolated, 1 s where none
let nlast = length(time) - 1
let nprev = nlast - 1
let tb = time[0,$&nprev]
let te = time[1,$&nlast]
foreach node refp t4n ap refi fbi
  let vb = v($node)[0,$&nprev]
  let ve = v($node)[1,$&nlast]
  let hit = (vb lt vhalf) * (ve ge vhalf)
  let rise_$node = hit * (tb + (vhalf - vb) * (te - tb) / (ve - vb + 1 - hit)) + 1 - hit
end

* injected edge, REF rising with SEL high
let t_refp = vecmin(rise_refp + (tb lt 0.7n))
let t_ap_ref = vecmin(rise_ap + (tb lt 0.7n))
let t_refi = vecmin(rise_refi + (tb lt 0.7n))

* ring edges with SEL low, REF low then high
let t_fb_lo = vecmin(rise_t4n + (tb lt 0.4n))
let t_ap_fb_lo = vecmin(rise_ap + (tb lt 0.4n))
let t_fbi_lo = vecmin(rise_fbi + (tb lt 0.4n))
let t_fb_hi = vecmin(rise_t4n + (tb lt 1.05n))
let t_ap_fb_hi = vecmin(rise_ap + (tb lt 1.05n))
let t_fbi_hi = vecmin(rise_fbi + (tb lt 1.05n))

* each output edge must follow its own input edge by 0 to 40 ps
let lag = vector(6)
let lag[0] = t_ap_ref - t_refp
let lag[1] = t_refi - t_refp
let lag[2] = t_ap_fb_lo - t_fb_lo
let lag[3] = t_fbi_lo - t_fb_lo
let lag[4] = t_ap_fb_hi - t_fb_hi
let lag[5] = t_fbi_hi - t_fb_hi
let failed = (t_refp gt 0.9n) + (t_fb_lo gt 0.6n) + (t_fb_hi gt 1.2n)
let failed = failed + (vecmin(lag) lt 0) + (vecmax(lag) gt 40p)
if failed gt 0
  echo "error: injmux bench, an edge is missing or out of place"
  echo "edges at $&t_refp $&t_fb_lo $&t_fb_hi s, lags $&lag s"
  quit 1
end

let skew_ref = (t_ap_ref - t_refi) * 1e12
let skew_fb_lo = (t_ap_fb_lo - t_fbi_lo) * 1e12
let skew_fb_hi = (t_ap_fb_hi - t_fbi_hi) * 1e12
let skew_fb = skew_fb_lo
if abs(skew_fb_hi) gt abs(skew_fb_lo)
  let skew_fb = skew_fb_hi
end
let replica_skew = abs(skew_ref)
if abs(skew_fb) gt replica_skew
  let replica_skew = abs(skew_fb)
end
let delay = (t_ap_ref - t_refp) * 1e12

echo "skew_ref_ps = $&skew_ref"
echo "skew_fb_ps = $&skew_fb"
echo "replica_skew_ps = $&replica_skew"
echo "delay_ps = $&delay"
.endc

.end
