injmux replica skew: mux A against replicas R and F, with the delay and power of mux A

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
vddt VDDT 0 {vdd}
vddr VDDR 0 {vdd}

* reference, 400 MHz with REF_IN edges, rising 37 ps after the FB source so that both reach A together
vref REFS 0 pulse(0 {vdd} 0.8175n 30p 30p 1.22n 2.5n)
rref REFS REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}
xrefbuf VDD 0 REF_IN REFP REFN REFT CKREF refbuf
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
cw_ckref CKREF 0 {1f*wl}
cl_ckref CKREF 0 {4f*cfac}

* ring feedback at 3.2 GHz from a dcell4 at band 16 and mid window and its tap buffer on its own supply,
* t4n rising near 0.78n + k*312.5p
vfbs FBS 0 pulse(0 {vdd} 0.1555n 30p 30p 126.25p 312.5p)
vfbbs FBBS 0 pulse({vdd} 0 0.1555n 30p 30p 126.25p 312.5p)
rfb FBS FB_IN {200*rfac}
cfb FB_IN 0 {5f*cfac}
rfbb FBBS FBB_IN {200*rfac}
cfbb FBB_IN 0 {5f*cfac}
* stand-ins for dcell3, four times the kit inverter of the unscaled cell, as two INVx2 each for the model bench's cell list
xd3p1 0 VDD FB_IN D3P INVx2_ASAP7_75t_R
xd3p2 0 VDD FB_IN D3P INVx2_ASAP7_75t_R
xd3n1 0 VDD FBB_IN D3N INVx2_ASAP7_75t_R
xd3n2 0 VDD FBB_IN D3N INVx2_ASAP7_75t_R
xd4 VDD 0 D3P D3N D4P D4N VCTRL B0 B0 B0 B0 B4 dcell
xt4 VDDT 0 D4P D4N T4P T4N tapbuf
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

* select and fben window around the T4N edge at 0.78n
* driven through kit inverters from the complement, as from the logic
* select drivers four times the kit inverter, as the select gates of mux A are, so SEL and SELB keep their edges
vsels SELS 0 pulse({vdd} 0 0.74n 30p 30p 150p 2.5n)
vselbs SELBS 0 pulse(0 {vdd} 0.74n 30p 30p 150p 2.5n)
xsel1 0 VDD SELS SEL INVx2_ASAP7_75t_R
xsel2 0 VDD SELS SEL INVx2_ASAP7_75t_R
xselb1 0 VDD SELBS SELB INVx2_ASAP7_75t_R
xselb2 0 VDD SELBS SELB INVx2_ASAP7_75t_R
xfben 0 VDD SELS FBEN INVx1_ASAP7_75t_R
cw_sel SEL 0 {1f*wl}
cw_selb SELB 0 {1f*wl}
cw_fben FBEN 0 {1f*wl}

* mux A on its own supply, and its replicas
xa VDDA 0 REFP REFN T4N T4P SEL SELB AP AN injmux
xr VDD 0 REFP REFN 0 VDD VDD 0 REFIP REFIN injmux
xf VDD 0 0 VDD T4N T4P 0 VDD FBIP FBIN injmux
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_refip REFIP 0 {1f*wl}
cw_refin REFIN 0 {1f*wl}
cw_fbip FBIP 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}

* dcell1 and dcell2 behind A, receivers behind R and F on their own supply
xd1 VDD 0 AP AN D1P D1N VCTRL B0 B0 B0 B0 B4 dcell
xd2 VDD 0 D1P D1N D2P D2N VCTRL B0 B0 B0 B0 B4 dcell
cw_d1p D1P 0 {1f*wl}
cw_d1n D1N 0 {1f*wl}
cw_d2p D2P 0 {1f*wl}
cw_d2n D2N 0 {1f*wl}
xrr VDDR 0 REFIP REFIN REFI receiver
xrf VDDR 0 FBIP FBIN FBI receiver
cw_refi REFI 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}

* pfd and sampler on REFI and FBI
xpfd VDD 0 REFI FBI FBEN UP UPB DN DNB pfd
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}
cl_up UP 0 {2f*cfac}
cl_upb UPB 0 {2f*cfac}
cl_dn DN 0 {2f*cfac}
cl_dnb DNB 0 {2f*cfac}
xph VDD 0 REFI FBI FBEN CKREF EARLY OUTWIN phsampler
cw_early EARLY 0 {1f*wl}
cw_outwin OUTWIN 0 {1f*wl}

* start from these levels, REF low and FB high, without an operating point, which ngspice does not find
* for this deck at -40 C; every node has settled long before the first edge that is measured
.ic v(ref_in)=0 v(refp)=0 v(refn)={vdd} v(fb_in)={vdd} v(fbb_in)=0 v(d3p)=0 v(d3n)={vdd} v(d4p)=0 v(d4n)={vdd}
+ v(t4p)=0 v(t4n)={vdd} v(ap)={vdd} v(an)=0 v(refip)=0 v(refin)={vdd} v(fbip)={vdd} v(fbin)=0
+ v(d1p)={vdd} v(d1n)=0 v(d2p)={vdd} v(d2n)=0 v(refi)=0 v(fbi)={vdd} v(ck0)={vdd} v(ck180)=0
+ v(dckp)=0 v(dckn)={vdd} v(sel)=0 v(selb)={vdd} v(fben)=0 v(b0)=0 v(b4)={vdd}

.tran 0.25p 3.45n 0 0.5p uic

.control
run
let vhalf = mean(v(vdd)) / 2

* rising crossings of each differential pair, interpolated, 1 s where none
let nlast = length(time) - 1
let nprev = nlast - 1
let tb = time[0,$&nprev]
let te = time[1,$&nlast]
let diff_ref = v(refp) - v(refn)
let diff_fb = v(t4n) - v(t4p)
let diff_tap = v(d4n) - v(d4p)
let diff_a = v(ap) - v(an)
let diff_r = v(refip) - v(refin)
let diff_f = v(fbip) - v(fbin)
foreach pair ref fb tap a r f
  let diff = diff_$pair
  let vb = diff[0,$&nprev]
  let ve = diff[1,$&nlast]
  let hit = (vb lt 0) * (ve ge 0)
  let rise_$pair = hit * (tb - vb * (te - tb) / (ve - vb + 1 - hit)) + 1 - hit
end

* injected edge, REF rising with SEL high
* the FB edge of the same cycle reaches F inside the FBEN window
let t_ref = vecmin(rise_ref + (tb lt 0.72n))
let t_a_ref = vecmin(rise_a + (tb lt 0.72n))
let t_r = vecmin(rise_r + (tb lt 0.72n))
let t_fb_win = vecmin(rise_fb + (tb lt 0.72n))
let t_f = vecmin(rise_f + (tb lt 0.72n))

* ring edges at A with SEL low, one cycle before and after
let t_fb_before = vecmin(rise_fb + (tb lt 0.4n))
let t_tap_before = vecmin(rise_tap + (tb lt 0.35n))
let t_a_before = vecmin(rise_a + (tb lt 0.4n))
let t_fb_after = vecmin(rise_fb + (tb lt 1.05n))
let t_a_after = vecmin(rise_a + (tb lt 1.05n))

* each output edge must follow its own input edge by 0 to 80 ps
let lag = vector(5)
let lag[0] = t_a_ref - t_ref
let lag[1] = t_r - t_ref
let lag[2] = t_f - t_fb_win
let lag[3] = t_a_before - t_fb_before
let lag[4] = t_a_after - t_fb_after
let failed = (t_tap_before gt t_fb_before) + (t_ref gt 0.95n) + (t_fb_win gt 0.95n) + (t_fb_before gt 0.7n) + (t_fb_after gt 1.3n)
let failed = failed + (vecmin(lag) lt 0) + (vecmax(lag) gt 80p)
if failed gt 0
  echo "error: injmux bench, an edge is missing or out of place"
  echo "edges at $&t_ref $&t_fb_win $&t_fb_before $&t_fb_after s, lags $&lag s"
  quit 1
end

* supplies over one reference period, seven ring edges and one injection
meas tran charge_a integ i(vdda) from=0.75n to=3.25n > /dev/null
meas tran charge_t integ i(vddt) from=0.75n to=3.25n > /dev/null
meas tran charge_r integ i(vddr) from=0.75n to=3.25n > /dev/null
let power = -charge_a * 2 * vhalf / 2.5n * 1e6
let tapbuf_power = -charge_t * 2 * vhalf / 2.5n * 1e6
let receiver_power = -charge_r * 2 * vhalf / 2.5n * 1e6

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
let delay_fb = lag[3] * 1e12
let delay_tap = (t_a_before - t_tap_before) * 1e12
let injection_offset = skew_ref - skew_fb

echo "skew_ref_ps = $&skew_ref"
echo "skew_fb_ps = $&skew_fb"
echo "replica_skew_ps = $&replica_skew"
echo "delay_ps = $&delay"
echo "delay_fb_ps = $&delay_fb"
echo "delay_tap_ps = $&delay_tap"
echo "power_uw = $&power"
echo "tapbuf_power_uw = $&tapbuf_power"
echo "receiver_power_uw = $&receiver_power"
echo "injection_offset_ps = $&injection_offset"

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
