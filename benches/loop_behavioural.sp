Heimux loop on behavioural blocks, 20 ps reference step at 2x

.param vdd=0.7 rfac=1 cfac=1 wl=1
.temp 25

.include spice/heimux_analog.sp
.include spice/dline.sp
.include benches/behavioural/refbuf.sp
.include benches/behavioural/injmux.sp
.include benches/behavioural/dcell.sp
.include benches/behavioural/div8.sp
.include benches/behavioural/pfd.sp
.include benches/behavioural/phsampler.sp
.include benches/behavioural/vcwin.sp
.include benches/behavioural/cpump.sp
.include benches/behavioural/lfilt.sp
.include benches/behavioural/qbuf.sp
.include benches/behavioural/bias.sp

* reference edges at 0.2 ns + k * 2.5 ns
* the two clocks are swapped at 19.5 ns, while both are low, so edge 8 and later come 20 ps late
.param tref=2.5n tfirst=0.2n
vdd vdd 0 {vdd}
vearly clock_early 0 pulse(0 {vdd} {tfirst} 30p 30p 1.22n {tref})
vlate clock_late 0 pulse(0 {vdd} {tfirst+20p} 30p 30p 1.22n {tref})
bstep source 0 v=time < 19.5n ? v(clock_early) : v(clock_late)
rsource source ref_in 200
cref ref_in 0 5f

* band 16, trim 32
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 {vdd}

* sequence
* align falls before edge 2, the first injection
* pump_en and the 1x switch come mid-cycle, clear of the pump pulses
vpreset preset 0 0
vinj inj_en 0 {vdd}
vbias bias_en 0 {vdd}
valign align 0 pwl(0 {vdd} 4.5n {vdd} 4.53n 0)
vpump pump_en 0 pwl(0 0 8.95n 0 8.98n {vdd})
vwide wide 0 pwl(0 {vdd} 71.45n {vdd} 71.48n 0)

x1 vdd 0 ref_in band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 trim5
+ wide pump_en preset inj_en align bias_en ck0 ck90 ck180 ck270 ckref
+ divph0 divph1 divph2 divph3 early outwin vclo vchi vctrl heimux_analog

* phy load
cck0 ck0 0 20f
cck90 ck90 0 20f
cck180 ck180 0 20f
cck270 ck270 0 20f

* lock voltage of band 16 with injection
.ic v(vctrl)=0.349

* the behavioural pfd sees edges only at time points, so a 1 ps step leaves a 1 ps dead zone
.tran 1p 120n 0 0.5p

.control
set num_threads=1
run

* per-cycle phase error at ck0
* edge k causes the first ck0 edge 300 ps or more after it, and the period ending there holds the injected edge
* edge 3 is the first comparison, edge 8 carries the 20 ps step
let half = mean(v(vdd))/2
let failed = 0
let settled = -1
let previous = 0
let error_sum = 0
let k = 3
while k < 48
  let from = 0.2e-9 + k*2.5e-9 + 300e-12
  let caused = -1
  meas tran caused when v(ck0)=$&half rise=1 td=$&from
  let back = caused - 470e-12
  let before = -1
  meas tran before when v(ck0)=$&half rise=1 td=$&back
  if caused < 0 | before < 0
    echo "error: no ck0 edge after reference edge $&k"
    let failed = 1
    break
  end
  if k > 3
    let error_ps = ((before - previous)/7 - (caused - before))*1e12
    echo "cycle $&k error_ps $&error_ps"
    if k >= 32
      let error_sum = error_sum + error_ps
    end
    if k > 8
      if abs(error_ps) > 1
        let settled = -1
      else
        if settled < 0
          let settled = k
        end
      end
    end
  end
  let previous = caused
  let k = k + 1
end

* control voltage over the last 16 cycles
let late = time ge 80e-9
let start_index = length(time) - mean(late)*length(late)
let vctrl_start = v(vctrl)[start_index]
let vctrl_v = v(vctrl)[length(time) - 1]

if failed = 0
  if settled < 0
    echo "error: phase error still above 1 ps at the end of the run"
  else
    let settle_cycles = settled - 8
    let static_error_ps = error_sum/16
    let vctrl_drift_mv = (vctrl_v - vctrl_start)*1e3
    echo "settle_cycles = $&settle_cycles"
    echo "static_error_ps = $&static_error_ps"
    echo "vctrl_v = $&vctrl_v"
    echo "vctrl_drift_mv = $&vctrl_drift_mv"
  end
end

* waveforms on a 1 ps grid, because the raw record repeats time points at breakpoints
linearize v(ck0) v(ck90) v(ref_in) v(x1.refp) v(x1.sel) v(vctrl) v(x1.up) v(x1.dn) i(vdd)
shell mkdir -p build/loop_behavioural
set wr_singlescale
set wr_vecnames
wrdata build/loop_behavioural/waves.txt v(ck0) v(ck90) v(ref_in) v(x1.refp) v(x1.sel) v(vctrl) v(x1.up) v(x1.dn) i(vdd)
.endc
.end
