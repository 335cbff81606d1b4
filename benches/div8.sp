div8 divider bench

* loaded state (c3..c0 = DIVPH3..0), ALIGN and INJ_EN start levels and edges, parked and stalled
* spans of the ring, first reference edge
.param c0=0 c1=0 c2=0 c3=0 align0=0 inj0=0 ton=5n toff=20n tpark=5n tlock=20n tstall=20n tresume=20n
.param tref=0.6n
* the loop model needs only the select window, so its copy of this deck sets windows_only and skips the rest
.csparam windows_only=0

vdd VDD 0 {vdd}
vdiv VDIV 0 {vdd}

* ring stand-in
* the line runs at 3.2 GHz with T4N rising on each reference edge. While parked (tpark to tlock) T4P
* follows REF half a ring period late, and from tstall to tresume the ring waits with T4N high, as it
* does while the window waits for a late reference edge.
vlock lock 0 PULSE(0 {vdd} 118.75p 25p 25p 131.25p 312.5p)
vpark parked 0 PULSE(0 {vdd} {tref+143.75p} 25p 25p 1225p 2.5n)
bringp ringp 0 V = (time > {tpark} && time < {tlock}) ? v(parked) : ((time > {tstall} && time < {tresume}) ? 0 : v(lock))
bringn ringn 0 V = {vdd} - v(ringp)
* 250 ohm for the tap buffer, which grew by four with the line
rringp ringp T4P {250*rfac}
rringn ringn T4N {250*rfac}
xqd VDD 0 T4P T4N CKP qbuf
xqdb VDD 0 T4N T4P CKN qbuf

* reference
vref refsource 0 PULSE(0 {vdd} {tref-15p} 30p 30p 1220p 2.5n)
rref refsource REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}
xref VDD 0 REF_IN REFP REFN REFT CKREF refbuf

* logic inputs
valign alignb 0 PWL(0 {vdd*(1-align0)} {ton} {vdd*(1-align0)} {ton+30p} 0 {toff} 0 {toff+30p} {vdd})
vinj injb 0 PWL(0 {vdd*(1-inj0)} {toff} {vdd*(1-inj0)} {toff+30p} 0)
xal 0 VDD alignb ALIGN INVx1_ASAP7_75t_R
xin 0 VDD injb INJ_EN INVx1_ASAP7_75t_R

* divider on its own supply, so its power can be read
xdiv VDIV 0 CKP CKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3 div8

* loads as in the loop
xa VDD 0 REFP REFN T4N T4P SEL SELB AP AN injmux
xr VDD 0 REFP REFN 0 VDD VDD 0 RP RN injmux
* The pfd loads FBEN through one gate, Ndq4 of spice/pfd.sp. The whole pfd, with REFI and FBI held low
* here, failed its operating point at ff.
Nlpfd lpfd FBEN 0 0 nmos_rvt L=20n nfin=4 $ gate load of the window gate Ndq4
rlpfd VDD lpfd {10k*rfac}
* The sampler loads FBEN and CKREF through the gates below, copied from spice/phsampler.sp: its arming nor
* and its retiming inverter, and the nine flop gates that CKREF clocks as gate loads. The whole sampler, with REFI and
* FBI held low here, leaves its arbiter foot held by no device, and ngspice found no operating point at tt.
Nlam1 lam1 CKREF VDD VDD pmos_rvt L=20n nfin=2 $ arming nor, as Nam1
Nlam2 larmb FBEN lam1 VDD pmos_rvt L=20n nfin=2 $ arming nor, as Nam2
Nlam3 larmb CKREF 0 0 nmos_rvt L=20n nfin=1 $ arming nor, as Nam3
Nlam4 larmb FBEN 0 0 nmos_rvt L=20n nfin=1 $ arming nor, as Nam4
Nlck1 lckb CKREF VDD VDD pmos_rvt L=20n nfin=2 $ retiming inverter, as Nck1
Nlck2 lckb CKREF 0 0 nmos_rvt L=20n nfin=2 $ retiming inverter, as Nck2
* the flop gates paired into inverters, so no load device sits with every terminal on one rail, where its
* internal nodes leave the matrix singular
Nlg1 lg1 CKREF VDD VDD pmos_rvt L=20n nfin=1 $ gate of Nem8
Nlg2 lg1 CKREF 0 0 nmos_rvt L=20n nfin=1 $ gate of Nem3
Nlg3 lg2 CKREF VDD VDD pmos_rvt L=20n nfin=1 $ gate of Nes2
Nlg4 lg2 CKREF 0 0 nmos_rvt L=20n nfin=1 $ gate of Nes9
Nlg5 lg3 CKREF VDD VDD pmos_rvt L=20n nfin=1 $ gate of Nom8
Nlg6 lg3 CKREF 0 0 nmos_rvt L=20n nfin=1 $ gate of Nom3
Nlg7 lg4 CKREF VDD VDD pmos_rvt L=20n nfin=1 $ gate of Nos2
Nlg8 lg4 CKREF 0 0 nmos_rvt L=20n nfin=1 $ gate of Nos9
Nlg9 lckb CKREF 0 0 nmos_rvt L=20n nfin=1 $ gate of Ned3, beside the retiming inverter's pull-down
xsync0 0 VDD DIVPH0 sync0 INVx1_ASAP7_75t_R
xsync1 0 VDD DIVPH1 sync1 INVx1_ASAP7_75t_R
xsync2 0 VDD DIVPH2 sync2 INVx1_ASAP7_75t_R
xsync3 0 VDD DIVPH3 sync3 INVx1_ASAP7_75t_R

cw_t4p T4P 0 {1f*wl}
cw_t4n T4N 0 {1f*wl}
cw_ckp CKP 0 {1f*wl}
cw_ckn CKN 0 {1f*wl}
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
cw_ckref CKREF 0 {1f*wl}
cw_inj INJ_EN 0 {1f*wl}
cw_align ALIGN 0 {1f*wl}
cw_sel SEL 0 {1f*wl}
cw_selb SELB 0 {1f*wl}
cw_fben FBEN 0 {1f*wl}
cw_divph0 DIVPH0 0 {1f*wl}
cw_divph1 DIVPH1 0 {1f*wl}
cw_divph2 DIVPH2 0 {1f*wl}
cw_divph3 DIVPH3 0 {1f*wl}
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_rp RP 0 {1f*wl}
cw_rn RN 0 {1f*wl}

* loaded state
* CKN is high at t = 0, so the slaves follow the masters, and the master storage nodes and park are
* enough to set every latch
.ic v(xdiv.master0)={c0*vdd} v(xdiv.master1)={c1*vdd} v(xdiv.master2)={c2*vdd} v(xdiv.master3)={c3*vdd}
+ v(xdiv.park)={align0*vdd}

* At ff every transient stopped at T4P just after the first reference edge with the default tolerances; charge
* and current tolerances scaled to the 0.15 fF wire caps of the stacked nodes let it finish (Design failures,
* Divider bench at -40 C). trtol=1 gave the same figures.
.option chgtol=1e-16 abstol=1e-13

.control
* results, made before the first run so that every run's plot can see them
let bad = 0
let none = -1e30
let missing = -1e29
let period = 312.5e-12
let recovered = 0
let worst = 0
let holdok = 0
let injoff = 0
let releaseok = 0
let fbenok = 0
let delay = 0
let selrise = 0
let selfall = 0
let fbenrise = 0
let fbenfall = 0
let power = 0
let injected = 0
let timedout = 0
let earlyps = 0
let lateps = 0

* legal successor of each code, -1 when illegal
let successor = vector(16)*0 - 1
let successor[0] = 1
let successor[1] = 3
let successor[3] = 7
let successor[7] = 15
let successor[15] = 14
let successor[14] = 12
let successor[12] = 8
let successor[8] = 0

if windows_only eq 0

* recovery from each of the 16 states, ALIGN and INJ_EN low
* CKN rises at 287.5 ps and every line period; the state is read before the first rise and
* 120 ps after each of the first seven
let start = 0
while start lt 16
  let b0 = start - 2*floor(start/2)
  let b1 = floor(start/2) - 2*floor(start/4)
  let b2 = floor(start/4) - 2*floor(start/8)
  let b3 = floor(start/8)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  reset
  tran 2p 2.45n 0 2p
  let half = v(VDD)[0]/2
  let codes = vector(8)
  let k = 0
  while k lt 8
    let tsample = 0.2875e-9 + (k - 1)*period + 0.12e-9
    if k eq 0
      let tsample = 0.08e-9
    end
    let d0 = none
    let d1 = none
    let d2 = none
    let d3 = none
    meas tran d0 find v(DIVPH0) at=$&tsample > /dev/null
    meas tran d1 find v(DIVPH1) at=$&tsample > /dev/null
    meas tran d2 find v(DIVPH2) at=$&tsample > /dev/null
    meas tran d3 find v(DIVPH3) at=$&tsample > /dev/null
    if (d0 lt missing) | (d1 lt missing) | (d2 lt missing) | (d3 lt missing)
      let bad = bad + 1
    end
    let codes[k] = (d0 gt half) + 2*(d1 gt half) + 4*(d2 gt half) + 8*(d3 gt half)
    let k = k + 1
  end
  let first = -1
  let k = 5
  while k ge 0
    let ok = 1
    let j = k
    while j lt 7
      let c = codes[j]
      let n = j + 1
      let cn = codes[n]
      if successor[c] ne cn
        let ok = 0
      end
      let j = j + 1
    end
    if ok eq 1
      let first = k
    end
    let k = k - 1
  end
  if first ge 0
    let recovered = recovered + 1
    if first gt worst
      let worst = first
    end
  end
  let start = start + 1
end

* ALIGN from 0.9 ns with the counter running in state 0111 and INJ_EN low
alterparam c0 = 1
alterparam c1 = 1
alterparam c2 = 1
alterparam c3 = 0
alterparam ton = 0.9n
alterparam tpark = 0.89n
reset
tran 2p 10.7n 0 2p
let half = v(VDD)[0]/2
let high = 0.8*v(VDD)[0]
let low = 0.2*v(VDD)[0]

* injection off before ALIGN
let selmax = none
let fbenmax = none
let d0min = none
let d0max = none
meas tran selmax max v(SEL) from=0.05n to=0.85n > /dev/null
meas tran fbenmax max v(FBEN) from=0.05n to=0.85n > /dev/null
meas tran d0min min v(DIVPH0) from=0.05n to=0.85n > /dev/null
meas tran d0max max v(DIVPH0) from=0.05n to=0.85n > /dev/null
if (selmax lt missing) | (fbenmax lt missing) | (d0min lt missing) | (d0max lt missing)
  let bad = bad + 1
end
let injoff = (selmax lt low) & (fbenmax lt low) & (d0min lt low) & (d0max gt high)

* held from 0.3 ns after ALIGN rises for the rest of the run, over three reference cycles
let holdok = 1
foreach node DIVPH0 DIVPH1 DIVPH2 DIVPH3 SEL SELB FBEN
  let lo = none
  let hi = none
  meas tran lo min v($node) from=1.2n to=10.6n > /dev/null
  meas tran hi max v($node) from=1.2n to=10.6n > /dev/null
  if (lo lt missing) | (hi lt missing)
    let bad = bad + 1
  end
  if (hi gt low) & (lo lt high)
    let holdok = 0
  end
end
let s0 = none
let s1 = none
let s2 = none
let s3 = none
let ssel = none
let sfben = none
meas tran s0 find v(DIVPH0) at=10.5n > /dev/null
meas tran s1 find v(DIVPH1) at=10.5n > /dev/null
meas tran s2 find v(DIVPH2) at=10.5n > /dev/null
meas tran s3 find v(DIVPH3) at=10.5n > /dev/null
meas tran ssel find v(SEL) at=10.5n > /dev/null
meas tran sfben find v(FBEN) at=10.5n > /dev/null
if (s0 lt missing) | (s1 lt missing) | (s2 lt missing) | (s3 lt missing) | (ssel lt missing) | (sfben lt missing)
  let bad = bad + 1
end
if (s0 gt half) | (s1 gt half) | (s2 gt half) | (s3 gt half) | (ssel lt half) | (sfben gt half)
  let holdok = 0
end

* parked from t = 0, ALIGN falls at 0.9 ns, release on the REFT rise at 3.1 ns, next window at 5.6 ns
alterparam align0 = 1
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
alterparam ton = 0.1n
alterparam toff = 0.9n
alterparam tpark = -1n
alterparam tlock = 3.2n
reset
tran 1p 5.9n 0 1p
let half = v(VDD)[0]/2
let low = 0.2*v(VDD)[0]

let talign = none
let trelease = none
let tselfall = none
let tcount = none
let tselrise = none
let tselfall2 = none
let tedge = none
let firstmax = none
let tfbenrise = none
let tfbenfall = none
let current = none
meas tran talign when v(ALIGN)=$&half fall=1 > /dev/null
meas tran trelease when v(REFT)=$&half rise=1 td=$&talign > /dev/null
meas tran tselfall when v(SEL)=$&half fall=1 td=$&talign > /dev/null
meas tran tcount when v(DIVPH0)=$&half rise=1 td=$&trelease > /dev/null
let tlook = trelease + 2.3e-9
meas tran tedge when v(T4N)=$&half rise=1 td=$&tlook > /dev/null
let tfirst = trelease + 0.1e-9
meas tran firstmax max v(FBEN) from=$&tfirst to=$&tlook > /dev/null
meas tran tselrise when v(SEL)=$&half rise=1 td=$&tlook > /dev/null
meas tran tselfall2 when v(SEL)=$&half fall=1 td=$&tselrise > /dev/null
meas tran tfbenrise when v(FBEN)=$&half rise=1 td=$&tlook > /dev/null
meas tran tfbenfall when v(FBEN)=$&half fall=1 td=$&tfbenrise > /dev/null
let tpower = trelease + 0.25e-9
let tpowerend = tpower + 2.5e-9
meas tran current avg i(vdiv) from=$&tpower to=$&tpowerend > /dev/null
if (talign lt missing) | (trelease lt missing) | (tselfall lt missing) | (tcount lt missing)
  let bad = bad + 1
end
if (tedge lt missing) | (firstmax lt missing) | (tselrise lt missing) | (tselfall2 lt missing)
  let bad = bad + 1
end
if (tfbenrise lt missing) | (tfbenfall lt missing) | (current lt missing)
  let bad = bad + 1
end

let releaseok = (tselfall gt trelease) & (tselfall lt trelease + period/2)
let releaseok = releaseok & (tcount gt trelease + period/2) & (tcount lt trelease + 1.5*period)
let releaseok = releaseok & (tedge gt trelease + 7.5*period) & (tedge lt trelease + 8.5*period)
let releaseok = releaseok & (tselrise gt tedge - period/2) & (tselrise lt tedge)
let releaseok = releaseok & (tselfall2 gt tedge) & (tselfall2 lt tedge + period/2)
let fbenok = (firstmax lt low) & (tfbenrise lt tedge) & (tfbenfall gt tedge) & (tfbenfall lt tedge + period/2)

let delay = floor((tcount - trelease)*1e13 + 0.5)/10
let selrise = floor((tselrise - tedge)*1e13 + 0.5)/10
let selfall = floor((tselfall2 - tedge)*1e13 + 0.5)/10
let fbenrise = floor((tfbenrise - tedge)*1e13 + 0.5)/10
let fbenfall = floor((tfbenfall - tedge)*1e13 + 0.5)/10
let power = floor(-current*v(VDD)[0]*1e7 + 0.5)/1e4

end

* select window about the T4N edge at 0.6 ns, loaded with state 1100 so that state 1000 comes first
* the window must be fully open before a reference edge arrives, and fully closed before the
* ring's next opposite edge, which an early injection brings forward by as much as it was early
* (the stand-in does not move, so that edge is taken as the T4N fall plus the reference's lead)

* reference 60 ps early
alterparam align0 = 0
alterparam inj0 = 1
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 1
alterparam c3 = 1
alterparam ton = 20n
alterparam toff = 20n
alterparam tpark = 20n
alterparam tlock = 20n
alterparam tref = 0.525n
reset
tran 1p 1.0n 0 1p
let half = v(VDD)[0]/2

let tedge1 = none
let tnext1 = none
let trefp1 = none
let tap1 = none
let topensel = none
let topenselb = none
let tclosesel = none
let tcloseselb = none
meas tran tedge1 when v(T4N)=$&half rise=2 > /dev/null
meas tran tnext1 when v(T4N)=$&half fall=1 td=$&tedge1 > /dev/null
meas tran trefp1 when v(REFP)=$&half rise=1 > /dev/null
meas tran topensel when v(SEL)=$&half rise=1 > /dev/null
meas tran topenselb when v(SELB)=$&half fall=1 > /dev/null
meas tran tclosesel when v(SEL)=$&half fall=1 td=$&topensel > /dev/null
meas tran tcloseselb when v(SELB)=$&half rise=1 td=$&topenselb > /dev/null
meas tran tap1 when v(AP)=$&half rise=1 td=$&topensel > /dev/null
if (tedge1 lt missing) | (tnext1 lt missing) | (trefp1 lt missing) | (tap1 lt missing)
  let bad = bad + 1
end
if (topensel lt missing) | (topenselb lt missing) | (tclosesel lt missing) | (tcloseselb lt missing)
  let bad = bad + 1
end
let topen = topensel
if topenselb gt topen
  let topen = topenselb
end
let tclose = tclosesel
if tcloseselb gt tclose
  let tclose = tcloseselb
end
let lead = tedge1 - trefp1
let earlyopen = tedge1 - topen
let earlyclose = tnext1 - tclose
let earliest = earlyopen
if earlyclose lt earliest
  let earliest = earlyclose
end
let earlyps = floor(earliest*1e13 + 0.5)/10
let injected = (tap1 gt trefp1) & (tap1 lt trefp1 + 50e-12) & (tap1 lt tedge1) & (lead lt earliest)

* no reference edge in the window, the ring waits for the timeout
alterparam tref = 1.0n
alterparam tstall = 0.6125n
alterparam tresume = 1.05625n
reset
tran 1p 1.1n 0 1p
let half = v(VDD)[0]/2

let tedge2 = none
let trefp2 = none
let topen2 = none
let tclosesel2 = none
let tcloseselb2 = none
meas tran tedge2 when v(T4N)=$&half rise=2 > /dev/null
meas tran trefp2 when v(REFP)=$&half rise=1 > /dev/null
meas tran topen2 when v(SEL)=$&half rise=1 > /dev/null
meas tran tclosesel2 when v(SEL)=$&half fall=1 td=$&topen2 > /dev/null
meas tran tcloseselb2 when v(SELB)=$&half rise=1 td=$&topen2 > /dev/null
if (tedge2 lt missing) | (trefp2 lt missing) | (topen2 lt missing) | (tclosesel2 lt missing) | (tcloseselb2 lt missing)
  let bad = bad + 1
end
let tlate = tclosesel2
if tcloseselb2 lt tlate
  let tlate = tcloseselb2
end
let late = tlate - tedge2
let timedout = (tlate lt trefp2 - 20e-12)

let lateps = floor(late*1e13 + 0.5)/10
let windowps = earlyps
if lateps lt windowps
  let windowps = lateps
end
let windowok = injected & timedout

if bad gt 0
  echo "ERROR: $&bad measurement(s) failed, no figures printed"
else
  if windows_only eq 0
    echo "states_recovered = $&recovered"
    echo "max_recovery_clocks = $&worst"
    echo "align_hold = $&holdok"
    echo "inj_off_ok = $&injoff"
    echo "reft_release = $&releaseok"
    echo "release_delay_ps = $&delay"
    echo "sel_rise_ps = $&selrise"
    echo "sel_fall_ps = $&selfall"
    echo "fben_rise_ps = $&fbenrise"
    echo "fben_fall_ps = $&fbenfall"
    echo "fben_ok = $&fbenok"
    echo "power_mw = $&power"
  end
  echo "window_early_ps = $&earlyps"
  echo "window_late_ps = $&lateps"
  echo "window_ps = $&windowps"
  echo "window_ok = $&windowok"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
