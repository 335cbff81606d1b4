injmux replica skew: mux A against replicas R and F

vdd VDD 0 {vdd}

* reference, 400 MHz with REF_IN edges
vref REFS 0 pulse(0 {vdd} 0.776n 30p 30p 1.22n 2.5n)
rref REFS REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}
xrefbuf VDD 0 REF_IN REFP REFN REFT CKREF refbuf
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
cw_ckref CKREF 0 {5f*wl}

* ring feedback at 3.2 GHz, T4N rising near 0.5n + k*312.5p
* dcell.sp is still a stub, so kit inverters stand in for dcell4
vfbs FBS 0 pulse(0 {vdd} 0.1455n 30p 30p 126.25p 312.5p)
vfbbs FBBS 0 pulse({vdd} 0 0.1455n 30p 30p 126.25p 312.5p)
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

* select and fben window around the T4N edge at 0.8125n
* driven through kit inverters from the complement, as from the logic
vsels SELS 0 pulse({vdd} 0 0.715n 30p 30p 150p 2.5n)
vselbs SELBS 0 pulse(0 {vdd} 0.715n 30p 30p 150p 2.5n)
xsel 0 VDD SELS SEL INVx1_ASAP7_75t_R
xselb 0 VDD SELBS SELB INVx1_ASAP7_75t_R
xfben 0 VDD SELS FBEN INVx1_ASAP7_75t_R
cw_sel SEL 0 {1f*wl}
cw_selb SELB 0 {1f*wl}
cw_fben FBEN 0 {1f*wl}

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

* pfd on REFI and FBI
xpfd VDD 0 REFI FBI FBEN UP UPB DN DNB pfd
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}

* phsampler stand-in on REFI and FBI
* phsampler.sp is still a stub, so a one-fin inverter on each input stands in for it
nri RI REFI 0 0 nmos_rvt L=20n nfin=1
npri RI REFI VDD VDD pmos_rvt L=20n nfin=1
nfi FI FBI 0 0 nmos_rvt L=20n nfin=1
npfi FI FBI VDD VDD pmos_rvt L=20n nfin=1
cw_ri RI 0 {0.15f*wl}
cw_fi FI 0 {0.15f*wl}

* the operating point at ff fails without shunts (refbuf and pfd at -40 C)
* 1 Gohm at each node moves no edge by a measurable amount
.option rshunt=1e9

.tran 0.25p 1.3n 0 0.5p

.control
run
let vhalf = mean(v(vdd)) / 2

* rising crossings of each probe, interpolated, 1 s where none
let nlast = length(time) - 1
let nprev = nlast - 1
let tb = time[0,$&nprev]
let te = time[1,$&nlast]
foreach node refp fb_in ap refi fbi
  let vb = v($node)[0,$&nprev]
  let ve = v($node)[1,$&nlast]
  let hit = (vb lt vhalf) * (ve ge vhalf)
  let rise_$node = hit * (tb + (vhalf - vb) * (te - tb) / (ve - vb + 1 - hit)) + 1 - hit
end

* injected edge, REF rising with SEL high
* the FB edge of the same cycle reaches F and the pfd inside the FBEN window
let t_refp = vecmin(rise_refp + (tb lt 0.7n))
let t_ap_ref = vecmin(rise_ap + (tb lt 0.7n))
let t_refi = vecmin(rise_refi + (tb lt 0.7n))
let t_fb_win = vecmin(rise_fb_in + (tb lt 0.7n))
let t_fbi_win = vecmin(rise_fbi + (tb lt 0.7n))

* ring edges at A with SEL low, one cycle before and after
* FB is timed at the dcell4 stand-in input, so its speed-up while A leaves T4P/T4N unloaded counts too
let t_fb_before = vecmin(rise_fb_in + (tb lt 0.4n))
let t_ap_before = vecmin(rise_ap + (tb lt 0.4n))
let t_fb_after = vecmin(rise_fb_in + (tb lt 1.05n))
let t_ap_after = vecmin(rise_ap + (tb lt 1.05n))

* each output edge must follow its own input edge by 0 to 80 ps
let lag = vector(5)
let lag[0] = t_ap_ref - t_refp
let lag[1] = t_refi - t_refp
let lag[2] = t_fbi_win - t_fb_win
let lag[3] = t_ap_before - t_fb_before
let lag[4] = t_ap_after - t_fb_after
let failed = (t_refp gt 0.9n) + (t_fb_win gt 0.9n) + (t_fb_before gt 0.6n) + (t_fb_after gt 1.2n)
let failed = failed + (vecmin(lag) lt 0) + (vecmax(lag) gt 80p)
if failed gt 0
  echo "error: injmux bench, an edge is missing or out of place"
  echo "edges at $&t_refp $&t_fb_win $&t_fb_before $&t_fb_after s, lags $&lag s"
  quit 1
end

let skew_ref = (lag[0] - lag[1]) * 1e12
let skew_fb = (lag[3] - lag[2]) * 1e12
if abs(lag[4] - lag[2]) gt abs(lag[3] - lag[2])
  let skew_fb = (lag[4] - lag[2]) * 1e12
end
let replica_skew = abs(skew_ref)
if abs(skew_fb) gt replica_skew
  let replica_skew = abs(skew_fb)
end
let delay = lag[0] * 1e12
let injection_offset = skew_ref - skew_fb

echo "skew_ref_ps = $&skew_ref"
echo "skew_fb_ps = $&skew_fb"
echo "replica_skew_ps = $&replica_skew"
echo "delay_ps = $&delay"
echo "injection_offset_ps = $&injection_offset"
.endc

.end
