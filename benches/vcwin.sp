vcwin bench

vdd VDD 0 {vdd}
vddw VDDW 0 {vdd}

* window references from the bias block, its IBIAS loaded as by the pump's reference diode
xben 0 VDD 0 BIAS_EN INVx1_ASAP7_75t_R
xbias VDD 0 CKREF BIAS_EN IBIAS VMID VLO VHI bias
Nload IBIAS IBIAS VDD VDD pmos_slvt L=40n nfin=20
cw_bias_en BIAS_EN 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}

* clock
vck SCK 0 pulse(0 {vdd} 1.25n 30p 30p 1220p 2500p)
rck SCK CKREF {200*rfac}
cck CKREF 0 {5f*cfac}
cw_ckref CKREF 0 {1f*wl}

* control node
* a current source charges the loop capacitor, so VCTRL is high impedance and shows every kickback step
* the current follows cfac so the ramps stay in place at every corner
* slow ramps of about 1 mV a clock across each threshold, with a flat stretch at 0.35 V for the kickback
* vitest and vsense split the current between the comparator's input and the filter
vrest SREST 0 0.21
rrest SREST VFILT {10g*rfac}
clf VFILT 0 {1p*cfac}
vsense VCTRL VFILT 0
vitest VIN VCTRL 0
cw_vctrl VCTRL 0 {1f*wl}
ivc 0 VIN pwl(0 0 10n 0 10.01n {0.4u*cfac} 210n {0.4u*cfac} 210.01n {6u*cfac} 220n {6u*cfac} 220.01n 0
+ 240n 0 240.01n {6u*cfac} 250n {6u*cfac} 250.01n {0.4u*cfac} 450n {0.4u*cfac} 450.01n 0)

xw VDDW 0 VCTRL VLO VHI CKREF VCLO VCHI vcwin

* logic loads
xlo 0 VDD VCLO VCLOL INVx1_ASAP7_75t_R
xhi 0 VDD VCHI VCHIL INVx1_ASAP7_75t_R
cw_vclo VCLO 0 {1f*wl}
cw_vchi VCHI 0 {1f*wl}

.tran 1p 455n 0 5p

.control
run

* sentinels catch a failed measure
let half = 0.5 * mean(v(vdd))
let tlo = -1
let thi = -1
meas tran tlo when v(vclo)=half fall=1 td=5n > /dev/null
meas tran thi when v(vchi)=half rise=1 td=5n > /dev/null

if (tlo lt 10n) + (thi lt 250n) + (thi gt 452n) + (tlo gt 212n)
  echo "error: vcwin output did not flip inside its ramp"
else
  let vctrl_lo = -1
  let vctrl_hi = -1
  let vlo_ref = -1
  let vhi_ref = -1
  let kick_max = -1
  let kick_min = -1
  let clo_start = -1
  let chi_early = -1
  let clo_end = -1
  let chi_end = -1
  let tlo_mid = tlo - 1.25n
  let thi_mid = thi - 1.25n
  meas tran vctrl_lo find v(vctrl) at=tlo_mid > /dev/null
  meas tran vctrl_hi find v(vctrl) at=thi_mid > /dev/null
  meas tran vlo_ref avg v(vlo) from=5n to=450n > /dev/null
  meas tran vhi_ref avg v(vhi) from=5n to=450n > /dev/null
  meas tran kick_max max v(vctrl) from=222n to=240n > /dev/null
  meas tran kick_min min v(vctrl) from=222n to=240n > /dev/null
  meas tran clo_start find v(vclo) at=9n > /dev/null
  meas tran chi_early find v(vchi) at=200n > /dev/null
  meas tran clo_end find v(vclo) at=452n > /dev/null
  meas tran chi_end find v(vchi) at=452n > /dev/null

  let bad = (vctrl_lo lt 0) + (vctrl_hi lt 0) + (vlo_ref lt 0) + (vhi_ref lt 0)
  let bad = bad + (kick_min lt 0) + (kick_max lt kick_min)
  let bad = bad + (clo_start lt half) + (chi_early gt half) + (clo_end gt half) + (chi_end lt half)
  if bad > 0
    echo "error: vcwin measure failed or outputs wrong"
  else
    let err_lo = 1e3 * abs(vctrl_lo - vlo_ref)
    let err_hi = 1e3 * abs(vctrl_hi - vhi_ref)
    let offset = err_lo
    if err_hi gt err_lo
      let offset = err_hi
    end
    let kickback = 1e3 * (kick_max - kick_min)

    * load on VCTRL over four clock cycles of the fast ramp, and the comparator's supply
    let qin = 1
    let qfilt = 1
    let va = -1
    let vb = -1
    let pw = 1
    meas tran qin integ i(vitest) from=210.5n to=220.5n > /dev/null
    meas tran qfilt integ i(vsense) from=210.5n to=220.5n > /dev/null
    meas tran va find v(vctrl) at=210.5n > /dev/null
    meas tran vb find v(vctrl) at=220.5n > /dev/null
    meas tran pw avg i(vddw) from=400n to=450n > /dev/null
    if qin eq 1 or qfilt eq 1 or va lt 0 or vb le va or pw eq 1
      echo "error: vcwin load or supply measure failed"
    else
      let vctrl_cap_ff = 1e15 * (qin - qfilt) / (vb - va)
      let vcwin_power_uw = -1e6 * pw * v(vdd)[0]
      echo "vlo_trip_v = $&vctrl_lo"
      echo "vhi_trip_v = $&vctrl_hi"
      echo "vlo_v = $&vlo_ref"
      echo "vhi_v = $&vhi_ref"
      echo "offset_mv = $&offset"
      echo "kickback_mv = $&kickback"
      echo "vctrl_cap_ff = $&vctrl_cap_ff"
      echo "vcwin_power_uw = $&vcwin_power_uw"
    end
  end
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
