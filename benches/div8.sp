div8 divider bench

* loaded state (c3..c0 = DIVPH3..0), ALIGN start level and edges, parked span of the ring
.param c0=0 c1=0 c2=0 c3=0 align0=0 ton=5n toff=20n tpark=5n tlock=20n

vdd VDD 0 {vdd}

* the inner nodes of the window and correction stacks float in some loaded states and the
* operating point fails without a shunt and a start guess. 33 pS moves a dynamic node by
* under 60 mV in 1.25 ns.
.option itl1=500 itl6=500 rshunt=3e10
.nodeset v(xdiv.foot)=0.35 v(xdiv.corrmid)=0 v(xdiv.winmid1)=0 v(xdiv.winmid2)=0

* ring stand-in
* the line runs at 3.2 GHz with T4N rising on each reference edge. While ALIGN parks mux A
* on the reference (tpark to tlock), T4P follows REF half a ring period late.
vlock lock 0 PULSE(0 {vdd} 118.75p 25p 25p 131.25p 312.5p)
vpark parked 0 PULSE(0 {vdd} 743.75p 25p 25p 1225p 2.5n)
bt4p T4P 0 V = (time > {tpark} && time < {tlock}) ? v(parked) : v(lock)
bt4n T4N 0 V = {vdd} - v(T4P)
xqd VDD 0 T4P T4N CKP qbuf
xqdb VDD 0 T4N T4P CKN qbuf

* reference, rising at 0.6 ns and every 2.5 ns
vref refsource 0 PULSE({vdd} 0 585p 30p 30p 1220p 2.5n)
rref refsource refb 200
cref refb 0 5f
xrt 0 VDD refb REFT INVx1_ASAP7_75t_R

* logic inputs, INJ_EN rises as ALIGN falls
valign alignb 0 PWL(0 {vdd*(1-align0)} {ton} {vdd*(1-align0)} {ton+30p} 0 {toff} 0 {toff+30p} {vdd})
vinj injb 0 PWL(0 {vdd} {toff} {vdd} {toff+30p} 0)
xal 0 VDD alignb ALIGN INVx1_ASAP7_75t_R
xin 0 VDD injb INJ_EN INVx1_ASAP7_75t_R

xdiv VDD 0 CKP CKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3 div8

* loads as in the loop
xa VDD 0 REFT refb T4N T4P SEL SELB AP AN injmux
xpfd VDD 0 0 0 FBEN UP UPB DN DNB pfd
xph VDD 0 0 0 FBEN 0 EARLY OUTWIN phsampler
xsync0 0 VDD DIVPH0 sync0 INVx1_ASAP7_75t_R
xsync1 0 VDD DIVPH1 sync1 INVx1_ASAP7_75t_R
xsync2 0 VDD DIVPH2 sync2 INVx1_ASAP7_75t_R
xsync3 0 VDD DIVPH3 sync3 INVx1_ASAP7_75t_R

cw_ckp CKP 0 {1f*wl}
cw_ckn CKN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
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
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}
cw_early EARLY 0 {1f*wl}
cw_outwin OUTWIN 0 {1f*wl}

* stage 1 and 3 nodes hold the complement
.ic v(DIVPH0)={c0*vdd} v(xdiv.out1)={(1-c1)*vdd} v(DIVPH2)={c2*vdd} v(xdiv.out3)={(1-c3)*vdd}
+ v(xdiv.arm)={(1-align0)*vdd} v(xdiv.park)={align0*vdd}

.control
let bad = 0
let none = -1e30
let missing = -1e29
let holdok = 1
let injoff = 0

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

* recovery from each of the 16 states, ALIGN low
* samples at 0.08 ns and 200 ps after each of the first seven T4P rises
let recovered = 0
let worst = 0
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
  tran 5p 2.25n 0 5p
  let half = v(VDD)[0]/2
  let codes = vector(8)
  let k = 0
  while k lt 8
    let tsample = 0.13125e-9 + (k - 1)*0.3125e-9 + 0.2e-9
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

* ALIGN from 0.9 ns with the counter running from state 0000 and INJ_EN low
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
alterparam ton = 0.9n
alterparam tpark = 0.89n
reset
tran 4p 10.7n 0 4p
let half = v(VDD)[0]/2
let high = 0.8*v(VDD)[0]
let low = 0.2*v(VDD)[0]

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

* hold over three reference cycles from the first REFT rise after ALIGN
let holdok = 1
foreach node DIVPH0 DIVPH1 DIVPH2 DIVPH3 SEL
  let lo = none
  let hi = none
  meas tran lo min v($node) from=3.2n to=10.6n > /dev/null
  meas tran hi max v($node) from=3.2n to=10.6n > /dev/null
  if (lo lt missing) | (hi lt missing)
    let bad = bad + 1
  end
  if (hi gt high) & (lo lt high)
    let holdok = 0
  end
  if (lo lt low) & (hi gt low)
    let holdok = 0
  end
end
let s0 = none
let s1 = none
let s2 = none
let s3 = none
let ssel = none
meas tran s0 find v(DIVPH0) at=10.5n > /dev/null
meas tran s1 find v(DIVPH1) at=10.5n > /dev/null
meas tran s2 find v(DIVPH2) at=10.5n > /dev/null
meas tran s3 find v(DIVPH3) at=10.5n > /dev/null
meas tran ssel find v(SEL) at=10.5n > /dev/null
if (s0 lt missing) | (s1 lt missing) | (s2 lt missing) | (s3 lt missing) | (ssel lt missing)
  let bad = bad + 1
end
if (s0 lt half) | (s1 gt half) | (s2 gt half) | (s3 gt half) | (ssel lt half)
  let holdok = 0
end

* parked from t = 0, ALIGN falls at 0.9 ns, release on the REFT rise at 3.1 ns
alterparam align0 = 1
alterparam c0 = 1
alterparam ton = 0.1n
alterparam toff = 0.9n
alterparam tpark = -1n
alterparam tlock = 3.2n
reset
tran 1p 5.8n 0 1p
let half = v(VDD)[0]/2
let low = 0.2*v(VDD)[0]
let period = 312.5e-12

* release on the first REFT rise after ALIGN falls
let talign = none
let trelease = none
let tselfall = none
let tstep = none
let tselrise = none
let tselfall2 = none
let tedge = none
let firstmax = none
let tfbenrise = none
let tfbenfall = none
meas tran talign when v(ALIGN)=$&half fall=1 > /dev/null
meas tran trelease when v(REFT)=$&half rise=1 td=$&talign > /dev/null
meas tran tselfall when v(SEL)=$&half fall=1 td=$&talign > /dev/null
meas tran tstep when v(DIVPH1)=$&half rise=1 td=$&talign > /dev/null
meas tran tselrise when v(SEL)=$&half rise=1 td=$&tselfall > /dev/null
meas tran tselfall2 when v(SEL)=$&half fall=1 td=$&tselrise > /dev/null
let tlook = trelease + 2.3e-9
meas tran tedge when v(T4N)=$&half rise=1 td=$&tlook > /dev/null
let tfirst = trelease + 0.1e-9
meas tran firstmax max v(FBEN) from=$&tfirst to=$&tlook > /dev/null
meas tran tfbenrise when v(FBEN)=$&half rise=1 td=$&tlook > /dev/null
meas tran tfbenfall when v(FBEN)=$&half fall=1 td=$&tfbenrise > /dev/null
if (talign lt missing) | (trelease lt missing) | (tselfall lt missing) | (tstep lt missing)
  let bad = bad + 1
end
if (tselrise lt missing) | (tselfall2 lt missing) | (tedge lt missing)
  let bad = bad + 1
end
if (firstmax lt missing) | (tfbenrise lt missing) | (tfbenfall lt missing)
  let bad = bad + 1
end

let releaseok = (tselfall gt trelease) & (tselfall lt trelease + period/2)
let releaseok = releaseok & (tstep gt trelease) & (tstep lt trelease + period)
let releaseok = releaseok & (tselrise gt tedge - period/2) & (tselrise lt tedge)
let releaseok = releaseok & (tselfall2 gt tedge) & (tselfall2 lt tedge + period/2)
let releaseok = releaseok & (tedge gt trelease + 7.5*period) & (tedge lt trelease + 8.5*period)
let fbenok = (firstmax lt low) & (tfbenrise lt tedge) & (tfbenfall gt tedge) & (tfbenfall lt tedge + period/2)

let delay = floor((tstep - trelease)*1e13 + 0.5)/10
let selrise = floor((tselrise - tedge)*1e13 + 0.5)/10
let selfall = floor((tselfall2 - tedge)*1e13 + 0.5)/10
let fbenrise = floor((tfbenrise - tedge)*1e13 + 0.5)/10
let fbenfall = floor((tfbenfall - tedge)*1e13 + 0.5)/10

if bad gt 0
  echo "ERROR: $&bad measurement(s) failed, no figures printed"
else
  echo "states_recovered = $&recovered"
  echo "max_recovery_clocks = $&worst"
  echo "align_hold = $&holdok"
  echo "reft_release = $&releaseok"
  echo "release_delay_ps = $&delay"
  echo "sel_rise_ps = $&selrise"
  echo "sel_fall_ps = $&selfall"
  echo "fben_rise_ps = $&fbenrise"
  echo "fben_fall_ps = $&fbenfall"
  echo "fben_ok = $&fbenok"
  echo "inj_off_ok = $&injoff"
end
.endc

.end
