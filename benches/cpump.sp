cpump bench

.param shift=0
.param vlow=0.25
.param vmid_h=0.35
.param vhigh=0.45
.param itest=4u
.param fblead=0 firstlead=0
.param ic_sense=0.33 ic_swcap=0.33 ic_hold1=0.34 ic_hold2=0.34 ic_gatezero=0.53 ic_gate=0.53

vdd VDD 0 {vdd}
vddp VDDP 0 {vdd}
vddb VDDB 0 {vdd}

* reference clock, rising with the reference edge of each slot
* It leads by 20 ps so that no breakpoint of the shifted table falls on one of its own.
vck cksrc 0 pulse(0 {vdd} 0.98n 30p 30p 1220p 2500p)
rck cksrc CKREF {200*rfac}
cck CKREF 0 {5f*cfac}

* stimulus table
* Two runs share the table. Run A takes slots of 2.5 ns at a 20 ps step: 0-15 settle, 16-23 trim
* codes 0 and 63 at 1x then 2x (two slots each, the second measured), 25-36 idle, 37-48 one up
* window and 49-60 one dn window, each in pairs of slots at 2x VMID, VLO, VHI and 1x VHI, VLO, VMID,
* then 62-66 the capacitance steps with the hold open. Run B replays the table from 172.5 ns at a
* 1 ps step, starting from run A's bias state, in windows of 1.25 ns with the reference edge 1 ns in:
* 0 a comparison at zero error, 1-3 idle, 4-18 the comparisons at 1x, 19 a comparison at zero error at
* 2x, 20-22 idle, 23-37 the comparisons at 2x. Windows 0 and 19 give windows 4 and 23 the same history
* in the edge paths. Even windows compare at the rising edge of CKREF and odd ones at its falling edge,
* so each takes the idle charge of its own parity as its baseline. Run C replays it from 222.5 ns at a
* 20 ps step: the filter held at VLO, then released with PRESET asserted for 40 ns, and the same from VHI
* after 10 ns for VMID to recover.
* vsteps only places time points, 2 ps apart, around the four pfd edges of run A, where the 20 ps
* step stops the simulator. vcwin stays out of this bench because its latch needs fine steps at
* every CKREF edge; the vcwin bench measures its load on VCTRL.
vrefs refs 0 pwl(
+ 0.000n {vdd} 92.800n {vdd} 92.830n 0 122.800n 0 122.830n {vdd} 152.400n {vdd} 152.430n 0 152.800n 0
+ 152.830n {vdd} 173.500n {vdd} 173.530n 0 173.900n 0 173.930n {vdd} 178.500n {vdd} 178.530n 0
+ 178.900n 0 178.930n {vdd} 179.750n {vdd} 179.780n 0 180.150n 0 180.180n {vdd} 181.000n {vdd}
+ 181.030n 0 181.400n 0 181.430n {vdd} 182.250n {vdd} 182.280n 0 182.650n 0 182.680n {vdd}
+ 183.500n {vdd} 183.530n 0 183.900n 0 183.930n {vdd} 184.750n {vdd} 184.780n 0 185.150n 0
+ 185.180n {vdd} 186.000n {vdd} 186.030n 0 186.400n 0 186.430n {vdd} 187.250n {vdd} 187.280n 0
+ 187.650n 0 187.680n {vdd} 188.500n {vdd} 188.530n 0 188.900n 0 188.930n {vdd} 189.750n {vdd}
+ 189.780n 0 190.150n 0 190.180n {vdd} 191.000n {vdd} 191.030n 0 191.400n 0 191.430n {vdd}
+ 192.250n {vdd} 192.280n 0 192.650n 0 192.680n {vdd} 193.500n {vdd} 193.530n 0 193.900n 0
+ 193.930n {vdd} 194.750n {vdd} 194.780n 0 195.150n 0 195.180n {vdd} 196.000n {vdd} 196.030n 0
+ 196.400n 0 196.430n {vdd} 197.250n {vdd} 197.280n 0 197.650n 0 197.680n {vdd} 202.250n {vdd}
+ 202.280n 0 202.650n 0 202.680n {vdd} 203.500n {vdd} 203.530n 0 203.900n 0 203.930n {vdd}
+ 204.750n {vdd} 204.780n 0 205.150n 0 205.180n {vdd} 206.000n {vdd} 206.030n 0 206.400n 0
+ 206.430n {vdd} 207.250n {vdd} 207.280n 0 207.650n 0 207.680n {vdd} 208.500n {vdd} 208.530n 0
+ 208.900n 0 208.930n {vdd} 209.750n {vdd} 209.780n 0 210.150n 0 210.180n {vdd} 211.000n {vdd}
+ 211.030n 0 211.400n 0 211.430n {vdd} 212.250n {vdd} 212.280n 0 212.650n 0 212.680n {vdd}
+ 213.500n {vdd} 213.530n 0 213.900n 0 213.930n {vdd} 214.750n {vdd} 214.780n 0 215.150n 0
+ 215.180n {vdd} 216.000n {vdd} 216.030n 0 216.400n 0 216.430n {vdd} 217.250n {vdd} 217.280n 0
+ 217.650n 0 217.680n {vdd} 218.500n {vdd} 218.530n 0 218.900n 0 218.930n {vdd} 219.750n {vdd}
+ 219.780n 0 220.150n 0 220.180n {vdd} 221.500n {vdd}) td={shift}
vfbs fbs 0 pwl(
+ 0.000n {vdd} 122.400n {vdd} 122.430n 0 122.800n 0 122.830n {vdd} 123.000n {vdd} 123.030n 0 152.800n 0
+ 152.830n {vdd} 173.500n {vdd} 173.530n 0 173.900n 0 173.930n {vdd} {178.500e-9-firstlead} {vdd}
+ {178.530e-9-firstlead} 0 {178.900e-9-firstlead} 0 {178.930e-9-firstlead} {vdd} 179.751n {vdd}
+ 179.781n 0 180.151n 0 180.181n {vdd} 180.999n {vdd} 181.029n 0 181.399n 0 181.429n {vdd}
+ 182.252n {vdd} 182.282n 0 182.652n 0 182.682n {vdd} 183.498n {vdd} 183.528n 0 183.898n 0
+ 183.928n {vdd} 184.755n {vdd} 184.785n 0 185.155n 0 185.185n {vdd} 185.995n {vdd} 186.025n 0
+ 186.395n 0 186.425n {vdd} 187.260n {vdd} 187.290n 0 187.660n 0 187.690n {vdd} 188.490n {vdd}
+ 188.520n 0 188.890n 0 188.920n {vdd} 189.790n {vdd} 189.820n 0 190.190n 0 190.220n {vdd}
+ 190.960n {vdd} 190.990n 0 191.360n 0 191.390n {vdd} 192.340n {vdd} 192.370n 0 192.740n 0
+ 192.770n {vdd} 193.410n {vdd} 193.440n 0 193.810n 0 193.840n {vdd} 194.900n {vdd} 194.930n 0
+ 195.300n 0 195.330n {vdd} 195.850n {vdd} 195.880n 0 196.250n 0 196.280n {vdd} 197.250n {vdd}
+ 197.280n 0 197.650n 0 197.680n {vdd} {202.250e-9-firstlead} {vdd} {202.280e-9-firstlead} 0
+ {202.650e-9-firstlead} 0 {202.680e-9-firstlead} {vdd} 203.501n {vdd} 203.531n 0 203.901n 0
+ 203.931n {vdd} 204.749n {vdd} 204.779n 0 205.149n 0 205.179n {vdd} 206.002n {vdd} 206.032n 0
+ 206.402n 0 206.432n {vdd} 207.248n {vdd} 207.278n 0 207.648n 0 207.678n {vdd} 208.505n {vdd}
+ 208.535n 0 208.905n 0 208.935n {vdd} 209.745n {vdd} 209.775n 0 210.145n 0 210.175n {vdd}
+ 211.010n {vdd} 211.040n 0 211.410n 0 211.440n {vdd} 212.240n {vdd} 212.270n 0 212.640n 0
+ 212.670n {vdd} 213.540n {vdd} 213.570n 0 213.940n 0 213.970n {vdd} 214.710n {vdd} 214.740n 0
+ 215.110n 0 215.140n {vdd} 216.090n {vdd} 216.120n 0 216.490n 0 216.520n {vdd} 217.160n {vdd}
+ 217.190n 0 217.560n 0 217.590n {vdd} 218.650n {vdd} 218.680n 0 219.050n 0 219.080n {vdd}
+ 219.600n {vdd} 219.630n 0 220.000n 0 220.030n {vdd} 221.500n {vdd}) td={shift-fblead}
vwides wides 0 pwl(
+ 0.000n {vdd} 50.000n {vdd} 50.030n 0 77.500n 0 77.530n {vdd} 92.500n {vdd} 92.530n 0
+ 107.500n 0 107.530n {vdd} 122.500n {vdd} 122.530n 0 137.500n 0 137.530n {vdd} 196.250n {vdd}
+ 196.280n 0 221.500n 0) td={shift}
vtrimlos trimlos 0 pwl(
+ 0.000n {vdd} 45.000n {vdd} 45.030n 0 50.000n 0 50.030n {vdd} 55.000n {vdd} 55.030n 0
+ 60.000n 0 60.030n {vdd} 221.500n {vdd}) td={shift}
vtrimhis trimhis 0 pwl(
+ 0.000n 0 40.000n 0 40.030n {vdd} 45.000n {vdd} 45.030n 0 50.000n 0 50.030n {vdd}
+ 55.000n {vdd} 55.030n 0 221.500n 0) td={shift}
vhold vheld 0 pwl(
+ 0.000n {vmid_h} 67.500n {vmid_h} 67.530n {vlow} 72.500n {vlow} 72.530n {vhigh} 82.500n {vhigh} 82.530n {vlow}
+ 87.500n {vlow} 87.530n {vmid_h} 97.500n {vmid_h} 97.530n {vlow} 102.500n {vlow} 102.530n {vhigh} 112.500n {vhigh}
+ 112.530n {vlow} 117.500n {vlow} 117.530n {vmid_h} 127.500n {vmid_h} 127.530n {vlow} 132.500n {vlow} 132.530n {vhigh}
+ 142.500n {vhigh} 142.530n {vlow} 147.500n {vlow} 147.530n {vmid_h} 221.500n {vmid_h}
+ 221.530n {vlow} 247.500n {vlow} 247.530n {vhigh} 317.500n {vhigh}) td={shift}
vholdon holdon 0 pwl(
+ 0.000n 1 155.000n 1 155.030n 0 167.500n 0 167.530n 1 227.500n 1 227.530n 0 267.500n 0 267.530n 1
+ 277.500n 1 277.530n 0 317.500n 0) td={shift}
vpresets presets 0 pwl(
+ 0.000n {vdd} 227.500n {vdd} 227.530n 0 267.500n 0 267.530n {vdd} 277.500n {vdd} 277.530n 0
+ 317.500n 0) td={shift}
itest 0 itestp pwl(
+ 0.000n 0 157.500n 0 157.530n {itest} 162.500n {itest} 162.530n {-itest} 167.500n {-itest} 167.530n 0
+ 221.500n 0)
vsteps steps 0 pwl(
+ 0.000n 0 92.780n 0 92.782n 0 92.784n 0 92.786n 0 92.788n 0 92.790n 0 92.792n 0 92.794n 0 92.796n 0
+ 92.798n 0 92.800n 0 92.802n 0 92.804n 0 92.806n 0 92.808n 0 92.810n 0 92.812n 0 92.814n 0 92.816n 0
+ 92.818n 0 92.820n 0 92.822n 0 92.824n 0 92.826n 0 92.828n 0 92.830n 0 92.832n 0 92.834n 0 92.836n 0
+ 92.838n 0 92.840n 0 92.842n 0 92.844n 0 92.846n 0 92.848n 0 92.850n 0 92.852n 0 92.854n 0 92.856n 0
+ 92.858n 0 92.860n 0 92.862n 0 92.864n 0 92.866n 0 92.868n 0 92.870n 0 92.872n 0 92.874n 0 92.876n 0
+ 92.878n 0 92.880n 0 92.882n 0 92.884n 0 92.886n 0 92.888n 0 92.890n 0 92.892n 0 92.894n 0 92.896n 0
+ 92.898n 0 92.900n 0 92.902n 0 92.904n 0 92.906n 0 92.908n 0 92.910n 0 92.912n 0 92.914n 0 92.916n 0
+ 92.918n 0 92.920n 0 92.922n 0 92.924n 0 92.926n 0 92.928n 0 92.930n 0 92.932n 0 92.934n 0 92.936n 0
+ 92.938n 0 92.940n 0 92.942n 0 92.944n 0 92.946n 0 92.948n 0 92.950n 0 92.952n 0 92.954n 0 92.956n 0
+ 92.958n 0 92.960n 0 122.380n 0 122.382n 0 122.384n 0 122.386n 0 122.388n 0 122.390n 0 122.392n 0 122.394n 0
+ 122.396n 0 122.398n 0 122.400n 0 122.402n 0 122.404n 0 122.406n 0 122.408n 0 122.410n 0 122.412n 0 122.414n 0
+ 122.416n 0 122.418n 0 122.420n 0 122.422n 0 122.424n 0 122.426n 0 122.428n 0 122.430n 0 122.432n 0 122.434n 0
+ 122.436n 0 122.438n 0 122.440n 0 122.442n 0 122.444n 0 122.446n 0 122.448n 0 122.450n 0 122.452n 0 122.454n 0
+ 122.456n 0 122.458n 0 122.460n 0 122.462n 0 122.464n 0 122.466n 0 122.468n 0 122.470n 0 122.472n 0 122.474n 0
+ 122.476n 0 122.478n 0 122.480n 0 122.482n 0 122.484n 0 122.486n 0 122.488n 0 122.490n 0 122.492n 0 122.494n 0
+ 122.496n 0 122.498n 0 122.500n 0 122.502n 0 122.504n 0 122.506n 0 122.508n 0 122.510n 0 122.512n 0 122.514n 0
+ 122.516n 0 122.518n 0 122.520n 0 122.522n 0 122.524n 0 122.526n 0 122.528n 0 122.530n 0 122.532n 0 122.534n 0
+ 122.536n 0 122.538n 0 122.540n 0 122.542n 0 122.544n 0 122.546n 0 122.548n 0 122.550n 0 122.552n 0 122.554n 0
+ 122.556n 0 122.558n 0 122.560n 0 122.780n 0 122.782n 0 122.784n 0 122.786n 0 122.788n 0 122.790n 0 122.792n 0
+ 122.794n 0 122.796n 0 122.798n 0 122.800n 0 122.802n 0 122.804n 0 122.806n 0 122.808n 0 122.810n 0 122.812n 0
+ 122.814n 0 122.816n 0 122.818n 0 122.820n 0 122.822n 0 122.824n 0 122.826n 0 122.828n 0 122.830n 0 122.832n 0
+ 122.834n 0 122.836n 0 122.838n 0 122.840n 0 122.842n 0 122.844n 0 122.846n 0 122.848n 0 122.850n 0 122.852n 0
+ 122.854n 0 122.856n 0 122.858n 0 122.860n 0 122.862n 0 122.864n 0 122.866n 0 122.868n 0 122.870n 0 122.872n 0
+ 122.874n 0 122.876n 0 122.878n 0 122.880n 0 122.882n 0 122.884n 0 122.886n 0 122.888n 0 122.890n 0 122.892n 0
+ 122.894n 0 122.896n 0 122.898n 0 122.900n 0 122.902n 0 122.904n 0 122.906n 0 122.908n 0 122.910n 0 122.912n 0
+ 122.914n 0 122.916n 0 122.918n 0 122.920n 0 122.922n 0 122.924n 0 122.926n 0 122.928n 0 122.930n 0 122.932n 0
+ 122.934n 0 122.936n 0 122.938n 0 122.940n 0 122.942n 0 122.944n 0 122.946n 0 122.948n 0 122.950n 0 122.952n 0
+ 122.954n 0 122.956n 0 122.958n 0 122.960n 0 122.980n 0 122.982n 0 122.984n 0 122.986n 0 122.988n 0 122.990n 0
+ 122.992n 0 122.994n 0 122.996n 0 122.998n 0 123.000n 0 123.002n 0 123.004n 0 123.006n 0 123.008n 0 123.010n 0
+ 123.012n 0 123.014n 0 123.016n 0 123.018n 0 123.020n 0 123.022n 0 123.024n 0 123.026n 0 123.028n 0 123.030n 0
+ 123.032n 0 123.034n 0 123.036n 0 123.038n 0 123.040n 0 123.042n 0 123.044n 0 123.046n 0 123.048n 0 123.050n 0
+ 123.052n 0 123.054n 0 123.056n 0 123.058n 0 123.060n 0 123.062n 0 123.064n 0 123.066n 0 123.068n 0 123.070n 0
+ 123.072n 0 123.074n 0 123.076n 0 123.078n 0 123.080n 0 123.082n 0 123.084n 0 123.086n 0 123.088n 0 123.090n 0
+ 123.092n 0 123.094n 0 123.096n 0 123.098n 0 123.100n 0 123.102n 0 123.104n 0 123.106n 0 123.108n 0 123.110n 0
+ 123.112n 0 123.114n 0 123.116n 0 123.118n 0 123.120n 0 123.122n 0 123.124n 0 123.126n 0 123.128n 0 123.130n 0
+ 123.132n 0 123.134n 0 123.136n 0 123.138n 0 123.140n 0 123.142n 0 123.144n 0 123.146n 0 123.148n 0 123.150n 0
+ 123.152n 0 123.154n 0 123.156n 0 123.158n 0 123.160n 0 152.380n 0 152.382n 0 152.384n 0 152.386n 0 152.388n 0
+ 152.390n 0 152.392n 0 152.394n 0 152.396n 0 152.398n 0 152.400n 0 152.402n 0 152.404n 0 152.406n 0 152.408n 0
+ 152.410n 0 152.412n 0 152.414n 0 152.416n 0 152.418n 0 152.420n 0 152.422n 0 152.424n 0 152.426n 0 152.428n 0
+ 152.430n 0 152.432n 0 152.434n 0 152.436n 0 152.438n 0 152.440n 0 152.442n 0 152.444n 0 152.446n 0 152.448n 0
+ 152.450n 0 152.452n 0 152.454n 0 152.456n 0 152.458n 0 152.460n 0 152.462n 0 152.464n 0 152.466n 0 152.468n 0
+ 152.470n 0 152.472n 0 152.474n 0 152.476n 0 152.478n 0 152.480n 0 152.482n 0 152.484n 0 152.486n 0 152.488n 0
+ 152.490n 0 152.492n 0 152.494n 0 152.496n 0 152.498n 0 152.500n 0 152.502n 0 152.504n 0 152.506n 0 152.508n 0
+ 152.510n 0 152.512n 0 152.514n 0 152.516n 0 152.518n 0 152.520n 0 152.522n 0 152.524n 0 152.526n 0 152.528n 0
+ 152.530n 0 152.532n 0 152.534n 0 152.536n 0 152.538n 0 152.540n 0 152.542n 0 152.544n 0 152.546n 0 152.548n 0
+ 152.550n 0 152.552n 0 152.554n 0 152.556n 0 152.558n 0 152.560n 0 152.780n 0 152.782n 0 152.784n 0 152.786n 0
+ 152.788n 0 152.790n 0 152.792n 0 152.794n 0 152.796n 0 152.798n 0 152.800n 0 152.802n 0 152.804n 0 152.806n 0
+ 152.808n 0 152.810n 0 152.812n 0 152.814n 0 152.816n 0 152.818n 0 152.820n 0 152.822n 0 152.824n 0 152.826n 0
+ 152.828n 0 152.830n 0 152.832n 0 152.834n 0 152.836n 0 152.838n 0 152.840n 0 152.842n 0 152.844n 0 152.846n 0
+ 152.848n 0 152.850n 0 152.852n 0 152.854n 0 152.856n 0 152.858n 0 152.860n 0 152.862n 0 152.864n 0 152.866n 0
+ 152.868n 0 152.870n 0 152.872n 0 152.874n 0 152.876n 0 152.878n 0 152.880n 0 152.882n 0 152.884n 0 152.886n 0
+ 152.888n 0 152.890n 0 152.892n 0 152.894n 0 152.896n 0 152.898n 0 152.900n 0 152.902n 0 152.904n 0 152.906n 0
+ 152.908n 0 152.910n 0 152.912n 0 152.914n 0 152.916n 0 152.918n 0 152.920n 0 152.922n 0 152.924n 0 152.926n 0
+ 152.928n 0 152.930n 0 152.932n 0 152.934n 0 152.936n 0 152.938n 0 152.940n 0 152.942n 0 152.944n 0 152.946n 0
+ 152.948n 0 152.950n 0 152.952n 0 152.954n 0 152.956n 0 152.958n 0 152.960n 0 221.500n 0) td={shift}

* reference edge, through the reference buffer into mux A and replica R
* The tables fall at each edge, so a controlled source turns each one over ahead of its pad.
eref refinv 0 VDD refs 1
rref refinv REF_IN {200*rfac}
cref REF_IN 0 {5f*cfac}
xrefbuf VDD 0 REF_IN REFP REFN REFT CKREFR refbuf

* feedback edge, through a dcell4 and its tap buffer
* The feedback table leads by fblead, the extra delay of this path, which the control section
* measures before run B so that every comparison keeps its nominal error at the pfd.
efb fbinv 0 VDD fbs 1
rfb fbinv FB_IN {200*rfac}
cfb FB_IN 0 {5f*cfac}
efbb fbbinv 0 fbs 0 1
rfbb fbbinv FBB_IN {200*rfac}
cfbb FBB_IN 0 {5f*cfac}
xd3p1 0 VDD FB_IN D3P INVx1_ASAP7_75t_R
xd3p2 0 VDD FB_IN D3P INVx1_ASAP7_75t_R
xd3p3 0 VDD FB_IN D3P INVx1_ASAP7_75t_R
xd3p4 0 VDD FB_IN D3P INVx1_ASAP7_75t_R
xd3n1 0 VDD FBB_IN D3N INVx1_ASAP7_75t_R
xd3n2 0 VDD FBB_IN D3N INVx1_ASAP7_75t_R
xd3n3 0 VDD FBB_IN D3N INVx1_ASAP7_75t_R
xd3n4 0 VDD FBB_IN D3N INVx1_ASAP7_75t_R
xd4 VDD 0 D3P D3N D4P D4N VLINE B0 B1 B2 B3 B4 dcell
xt4 VDD 0 D4P D4N T4P T4N tapbuf

* the line's cells at band 16 and mid supply, the band bits through kit inverters
vline VLINE 0 {vdd/2}
vbi0 BI0 0 {vdd}
vbi1 BI1 0 {vdd}
vbi2 BI2 0 {vdd}
vbi3 BI3 0 {vdd}
vbi4 BI4 0 0
xb0 0 VDD BI0 B0 INVx1_ASAP7_75t_R
xb1 0 VDD BI1 B1 INVx1_ASAP7_75t_R
xb2 0 VDD BI2 B2 INVx1_ASAP7_75t_R
xb3 0 VDD BI3 B3 INVx1_ASAP7_75t_R
xb4 0 VDD BI4 B4 INVx1_ASAP7_75t_R

* the macro's loads on T4: mux A, replica F, and the output and divider clock buffers
xa VDD 0 REFP REFN T4N T4P VDD 0 AP AN injmux
xf VDD 0 0 VDD T4N T4P 0 VDD FBIP FBIN injmux
xq0 VDD 0 T4N T4P CK0 qbuf
xq180 VDD 0 T4P T4N CK180 qbuf
xqd VDD 0 T4P T4N DCKP qbuf
xqdb VDD 0 T4N T4P DCKN qbuf
cl_ck0 CK0 0 {20f*cfac}
cl_ck180 CK180 0 {20f*cfac}


* replicas into their receivers
xr VDD 0 REFP REFN 0 VDD VDD 0 REFIP REFIN injmux
xrr VDD 0 REFIP REFIN REFI receiver
xrf VDD 0 FBIP FBIN FBI receiver

* logic levels through kit inverters fed with their complements
xihigh 0 VDD 0 HIGH INVx1_ASAP7_75t_R
xipre 0 VDD presets PRESET INVx1_ASAP7_75t_R
xiwide 0 VDD wides WIDE INVx1_ASAP7_75t_R
xitrimlo 0 VDD trimlos TRIMLO INVx1_ASAP7_75t_R
xitrimhi 0 VDD trimhis TRIM5 INVx1_ASAP7_75t_R

* blocks
xpfd VDD 0 REFI FBI HIGH UP UPB DN DNB pfd
* The sampler is the other load on REFI and FBI. Its window is held open like the pfd's, so its
* arbiter stays armed.
xph VDD 0 REFI FBI HIGH CKREF EARLY OUTWIN phsampler
xpump VDDP 0 UP UPB DN DNB WIDE HIGH PRESET TRIMLO TRIMLO TRIMLO TRIMLO TRIMLO TRIM5 IBIAS VMID VCTRL cpump
xbias VDDB 0 CKREF HIGH IBIAS VMID VLO VHI bias
vsense VCTRL VFILT 0
xfilt VFILT 0 lfilt

* hold
* The switch holds the filter on the table's VCTRL and opens for the capacitance steps and the preset.
shold VFILT vheld holdon 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0 ron=1 roff=1e12)
* The test current acts in run A only, which ends before it starts again in run B's time.
vitest itestp VCTRL 0

* The pfd's reset node between two off devices has no DC path, and the bias has no DC state
* with CKREF at rest that matches its switched one. The operating point holds both, the bias
* first near its typical state and before run B at run A's final state.
.ic v(xpfd.ua)=0 v(xpfd.da)=0
.ic v(xbias.sense)={ic_sense} v(xbias.swcap)={ic_swcap} v(xbias.hold1)={ic_hold1} v(xbias.hold2)={ic_hold2}
.ic v(xbias.gatezero)={ic_gatezero} v(xbias.gate)={ic_gate}
* The latches of the replicas and receivers start on the side of the resting edges, REFI and FBI low.
.ic v(xr.sp)=0 v(xr.sn)={vdd} v(xf.sp)=0 v(xf.sn)={vdd} v(xa.sp)=0 v(xa.sn)={vdd}
.ic v(d3p)={vdd} v(d3n)=0 v(d4p)={vdd} v(d4n)=0 v(t4p)={vdd} v(t4n)=0
.ic v(ap)=0 v(an)={vdd}
.ic v(xrr.xn)={vdd} v(xrr.xp)=0 v(xrf.xn)={vdd} v(xrf.xp)=0
* ngspice finds no operating point for the sampler at ff (-40 C), so its nodes start at the levels
* they take at tt, rounded to the rails.
.ic v(xph.am1)={vdd} v(xph.arm)={vdd} v(xph.xr)={vdd} v(xph.xf)={vdd} v(xph.sr)={vdd} v(xph.sf)={vdd}
.ic v(xph.sh1)={vdd} v(xph.sh2)={vdd} v(xph.rib)={vdd} v(xph.fib)={vdd} v(xph.firstb)={vdd} v(xph.sa1)={vdd}
.ic v(xph.sa2)={vdd} v(xph.wo)={vdd} v(xph.wi)={vdd} v(xph.wh1)={vdd} v(xph.wh2)={vdd} v(xph.wo1)={vdd}
.ic v(xph.wi1)={vdd} v(xph.ckb)={vdd} v(xph.em1)={vdd} v(xph.emb)={vdd} v(xph.es3)={vdd} v(xph.ed1)={vdd}
.ic v(xph.om1)={vdd} v(xph.omb)={vdd} v(xph.os3)={vdd}
.ic v(xph.armb)=0 v(xph.st)=0 v(xph.xrb)=0 v(xph.xfb)=0 v(xph.first)=0 v(xph.fa)=0
.ic v(xph.firstd)=0 v(xph.second)=0 v(xph.wob)=0 v(xph.wib)=0 v(xph.wt)=0 v(xph.em)=0
.ic v(xph.em2)=0 v(xph.em3)=0 v(xph.em4)=0 v(xph.es1)=0 v(xph.es)=0 v(xph.es2)=0
.ic v(xph.es4)=0 v(xph.edummy)=0 v(xph.ed2)=0 v(xph.om)=0 v(xph.om2)=0 v(xph.om3)=0
.ic v(xph.om4)=0 v(xph.os1)=0 v(xph.os)=0 v(xph.os2)=0 v(xph.os4)=0

* wiring
cw_ckref CKREF 0 {1f*wl}
cw_refp REFP 0 {1f*wl}
cw_refn REFN 0 {1f*wl}
cw_reft REFT 0 {1f*wl}
cw_ckrefr CKREFR 0 {1f*wl}
* T4 carries the line's wire and the top level's
cw_t4p T4P 0 {2f*wl}
cw_t4n T4N 0 {2f*wl}
cw_d3p D3P 0 {1f*wl}
cw_d3n D3N 0 {1f*wl}
cw_d4p D4P 0 {1f*wl}
cw_d4n D4N 0 {1f*wl}
cw_ck0 CK0 0 {1f*wl}
cw_ck180 CK180 0 {1f*wl}
cw_dckp DCKP 0 {1f*wl}
cw_dckn DCKN 0 {1f*wl}
cw_ap AP 0 {1f*wl}
cw_an AN 0 {1f*wl}
cw_vline VLINE 0 {1f*wl}
cw_b0 B0 0 {1f*wl}
cw_b1 B1 0 {1f*wl}
cw_b2 B2 0 {1f*wl}
cw_b3 B3 0 {1f*wl}
cw_b4 B4 0 {1f*wl}
cw_refip REFIP 0 {1f*wl}
cw_refin REFIN 0 {1f*wl}
cw_fbip FBIP 0 {1f*wl}
cw_fbin FBIN 0 {1f*wl}
cw_refi REFI 0 {1f*wl}
cw_fbi FBI 0 {1f*wl}
cw_early EARLY 0 {1f*wl}
cw_outwin OUTWIN 0 {1f*wl}
cw_high HIGH 0 {1f*wl}
cw_preset PRESET 0 {1f*wl}
cw_wide WIDE 0 {1f*wl}
cw_trimlo TRIMLO 0 {1f*wl}
cw_trim5 TRIM5 0 {1f*wl}
cw_up UP 0 {1f*wl}
cw_upb UPB 0 {1f*wl}
cw_dn DN 0 {1f*wl}
cw_dnb DNB 0 {1f*wl}
cw_ibias IBIAS 0 {1f*wl}
cw_vmid VMID 0 {1f*wl}
cw_vlo VLO 0 {1f*wl}
cw_vhi VHI 0 {1f*wl}
cw_vctrl VCTRL 0 {1f*wl}

* Tolerances scaled to the 0.15 fF wire caps of the stacked nodes, as in the loop decks: with the pump's 2x legs
* tied off (a planted fault) the run at ff stopped at a CKREF edge with "timestep too small" without them.
.option chgtol=1e-16 abstol=1e-13

.control
let period = 2.5e-9
let window = 1.25e-9
let failed = 0

* window from the bias block's ladder
tran 1p 2p
let vlo_v = v(vlo)[0]
let vmid_v = v(vmid)[0]
let vhi_v = v(vhi)[0]
if vlo_v lt 0.1 or vhi_v gt 0.65 or vmid_v le vlo_v or vhi_v le vmid_v
  echo "error: cpump: ladder taps out of order"
  let failed = 1
end
alterparam vlow = $&vlo_v
alterparam vmid_h = $&vmid_v
alterparam vhigh = $&vhi_v
set vlo_s = "$&vlo_v"
set vmid_s = "$&vmid_v"
set vhi_s = "$&vhi_v"
reset

* run A
tran 20p 172.5n 0 20p
let tend = time[length(time) - 1]
if tend lt 172.4e-9
  let failed = 1
end

* trim, charge drawn out of VCTRL per slot at codes 0 and 63
compose trimslots values 17 19 21 23
let trimq = vector(4)
let k = 0
while k lt 4
  let lo = trimslots[k] * period
  let hi = lo + period
  let q = 1
  meas tran q integ i(vsense) from=lo to=hi > /dev/null
  if q eq 1
    let failed = 1
  end
  let trimq[k] = -q
  let k = k + 1
end

* steady currents over the same part of each second slot: idle in slots 25 to 36, one up window
* over 37 to 48 and one dn window over 49 to 60, two slots each at 2x VMID, VLO, VHI, then 1x VHI,
* VLO, VMID
let iup = vector(6)
let idn = vector(6)
let k = 0
while k lt 6
  let lo = (26 + 2 * k) * period + 1.0e-9
  let hi = lo + 1.2e-9
  let ia = 1
  let ib = 1
  let ic = 1
  meas tran ia avg i(vsense) from=lo to=hi > /dev/null
  let lo = lo + 12 * period
  let hi = hi + 12 * period
  meas tran ib avg i(vsense) from=lo to=hi > /dev/null
  let lo = lo + 12 * period
  let hi = hi + 12 * period
  meas tran ic avg i(vsense) from=lo to=hi > /dev/null
  if ia eq 1 or ib eq 1 or ic eq 1
    let failed = 1
  end
  let iup[k] = ia - ib
  let idn[k] = ic - ia
  let k = k + 1
end

* capacitance on VCTRL beside the filter, from equal and opposite 5 ns current steps
let t1 = 63 * period
let t2 = 65 * period
let t3 = 67 * period
let qt1 = 1
let qt2 = 1
let qf1 = 1
let qf2 = 1
let v1 = -1
let v2 = -1
let v3 = -1
meas tran qt1 integ i(vitest) from=t1 to=t2 > /dev/null
meas tran qt2 integ i(vitest) from=t2 to=t3 > /dev/null
meas tran qf1 integ i(vsense) from=t1 to=t2 > /dev/null
meas tran qf2 integ i(vsense) from=t2 to=t3 > /dev/null
meas tran v1 find v(vctrl) at=t1 > /dev/null
meas tran v2 find v(vctrl) at=t2 > /dev/null
meas tran v3 find v(vctrl) at=t3 > /dev/null
if qt1 eq 1 or qt2 eq 1 or qf1 eq 1 or qf2 eq 1 or v1 lt 0 or v2 lt 0 or v3 lt 0
  let failed = 1
end
let cap = ((qt1 - qf1) - (qt2 - qf2)) / ((v2 - v1) - (v3 - v2))

* run A's results kept across run B
let value = trimq[0]
set trimq0 = "$&value"
let value = trimq[1]
set trimq1 = "$&value"
let value = trimq[2]
set trimq2 = "$&value"
let value = trimq[3]
set trimq3 = "$&value"
let value = iup[0]
set iup0 = "$&value"
let value = iup[1]
set iup1 = "$&value"
let value = iup[2]
set iup2 = "$&value"
let value = iup[3]
set iup3 = "$&value"
let value = iup[4]
set iup4 = "$&value"
let value = iup[5]
set iup5 = "$&value"
let value = idn[0]
set idn0 = "$&value"
let value = idn[1]
set idn1 = "$&value"
let value = idn[2]
set idn2 = "$&value"
let value = idn[3]
set idn3 = "$&value"
let value = idn[4]
set idn4 = "$&value"
let value = idn[5]
set idn5 = "$&value"
set captot = "$&cap"
set failed_a = "$&failed"
let last = length(time) - 1
let ic1 = v(xbias.sense)[last]
let ic2 = v(xbias.hold1)[last]
let ic3 = v(xbias.hold2)[last]
let ic4 = v(xbias.gatezero)[last]
let ic5 = v(xbias.gate)[last]
let ic6 = v(xbias.swcap)[last]

* run B from the bias state at the end of run A
alterparam shift = -172.5n
alterparam ic_sense = $&ic1
alterparam ic_hold1 = $&ic2
alterparam ic_hold2 = $&ic3
alterparam ic_gatezero = $&ic4
alterparam ic_gate = $&ic5
alterparam ic_swcap = $&ic6

* leads of the feedback table, from the comparisons at 0 and +1 ps in windows 4 and 5, in one pass: the lead
* moves the edges that meet at mux A and at the pfd, but a second pass moved it by 0.05 ps at ff and cost a
* tenth of the deck
* The first comparison after the idle windows passes the line's cells and the replicas about 0.5 ps
* more slowly than those that follow it, so windows 4 and 23 take a lead of their own.
set lead_s = 0
set first_s = 0
reset
tran 1p 7.75n 0 1p
let half = 0.5 * v(vdd)[0]
let tr4 = -1
let tf4 = -1
let tr5 = -1
let tf5 = -1
meas tran tr4 when v(refi)=half rise=1 td=5.5n > /dev/null
meas tran tf4 when v(fbi)=half rise=1 td=5.5n > /dev/null
meas tran tr5 when v(refi)=half rise=1 td=6.75n > /dev/null
meas tran tf5 when v(fbi)=half rise=1 td=6.75n > /dev/null
let late = tf5 - tr5 - 1e-12
let lead = $lead_s + late
let first = $first_s + tf4 - tr4 - late
if tr4 lt 5.5e-9 or tf4 lt 5.5e-9 or tr5 lt 6.75e-9 or tf5 lt 6.75e-9 or abs(lead) gt 0.3e-9 or abs(first) gt 0.1e-9
  set failed_a = 1
  let lead = 0
  let first = 0
end
set lead_s = "$&lead"
set first_s = "$&first"
alterparam fblead = $&lead
alterparam firstlead = $&first
reset
tran 1p 48.5n 0 1p
let failed = $failed_a
let tend = time[length(time) - 1]
if tend lt 48.4e-9
  let failed = 1
end
let half = 0.5 * v(vdd)[0]
let dv = v(xpump.dump) - v(vctrl)

* idle windows 2, 3 at 1x and 21, 22 at 2x, each pair one reference cycle
compose idlewindows values 2 3 21 22
let qidle = vector(4)
let k = 0
while k lt 4
  let lo = idlewindows[k] * window + 0.5e-9
  let hi = lo + window
  let q = 1
  meas tran q integ i(vsense) from=lo to=hi > /dev/null
  if q eq 1
    let failed = 1
  end
  let qidle[k] = -q
  let k = k + 1
end
let power = vector(4)
let k = 0
while k lt 2
  let lo = (2 + 19 * k) * window + 0.5e-9
  let hi = lo + period
  let ap = 1
  let ab = 1
  meas tran ap avg i(vddp) from=lo to=hi > /dev/null
  meas tran ab avg i(vddb) from=lo to=hi > /dev/null
  if ap eq 1 or ab eq 1
    let failed = 1
  end
  let power[2 * k] = -ap * v(vdd)[0]
  let power[2 * k + 1] = -ab * v(vdd)[0]
  let k = k + 1
end

* comparisons in windows 4 to 18 at 1x and 23 to 37 at 2x, in the order of the names below
compose nominal values 0 1 1 2 2 5 5 10 10 40 40 90 90 150 150
let k = 2
while k lt 15
  let nominal[k] = -nominal[k]
  let k = k + 2
end
let err = vector(30)
let qnet = vector(30)
let excursion = 0
let k = 0
while k lt 30
  let mode = floor(k / 15)
  let w = 4 + 19 * mode + k - 15 * mode
  let lo = w * window + 0.5e-9
  let hi = lo + window
  let tr = -1
  let tf = -1
  let q = 1
  let dmax = 1
  let dmin = 1
  meas tran tr when v(refi)=half rise=1 td=lo > /dev/null
  meas tran tf when v(fbi)=half rise=1 td=lo > /dev/null
  meas tran q integ i(vsense) from=lo to=hi > /dev/null
  meas tran dmax max dv from=lo to=hi > /dev/null
  meas tran dmin min dv from=lo to=hi > /dev/null
  if tr lt lo or tf lt lo or tr gt hi or tf gt hi or q eq 1 or dmax eq 1 or dmin eq 1
    let failed = 1
  end
  let err[k] = tf - tr
  if abs(err[k] * 1e12 - nominal[k - 15 * mode]) gt 0.5
    let failed = 1
  end
  let parity = w - 2 * floor(w / 2)
  let qnet[k] = -q - qidle[2 * mode + parity]
  if mode eq 1
    let qnet[k] = -q - qidle[3 - parity]
  end
  let excursion = max(excursion, max(abs(dmax), abs(dmin)))
  let k = k + 1
end

if failed ne 0
  echo "error: cpump: a measure failed, a run stopped early or an edge fell outside its window"
else
  * steady currents, index 0 to 2 at 2x VMID, VLO, VHI and 3 to 5 at 1x VHI, VLO, VMID
  let iup = vector(6)
  let idn = vector(6)
  let iup[0] = $iup0
  let iup[1] = $iup1
  let iup[2] = $iup2
  let iup[3] = $iup3
  let iup[4] = $iup4
  let iup[5] = $iup5
  let idn[0] = $idn0
  let idn[1] = $idn1
  let idn[2] = $idn2
  let idn[3] = $idn3
  let idn[4] = $idn4
  let idn[5] = $idn5
  let iup1 = iup[5]
  let idn1 = idn[5]
  let iup2 = iup[0]
  let idn2 = idn[0]
  let icp1 = 0.5 * (iup1 + idn1)
  let icp2 = 0.5 * (iup2 + idn2)
  let spread = 0
  let k = 0
  while k lt 2
    let a = iup[3 * k, 3 * k + 2]
    let b = idn[3 * k, 3 * k + 2]
    let spread = max(spread, (vecmax(a) - vecmin(a)) / iup[5 * k])
    let spread = max(spread, (vecmax(b) - vecmin(b)) / idn[5 * k])
    let k = k + 1
  end
  let i_spread_pct = 100 * spread
  let i_mismatch_pct = 100 * abs(iup1 - idn1) / icp1
  let i_mismatch_2x_pct = 100 * abs(iup2 - idn2) / icp2

  * slope over -5 to 5 ps, comparisons 0 to 6 of each mode
  let slope = vector(2)
  let x = vector(7)
  let y = vector(7)
  let k = 0
  while k lt 2
    let x = err[15 * k, 15 * k + 6]
    let y = qnet[15 * k, 15 * k + 6]
    let xm = mean(x)
    let ym = mean(y)
    let slope[k] = mean((x - xm) * (y - ym)) / mean((x - xm) * (x - xm))
    let k = k + 1
  end

  * balance point, where the cycle's charge at mid code crosses zero between two neighbouring errors
  compose ascending values 14 12 10 8 6 4 2 0 1 3 5 7 9 11 13
  let balance = 0 * vector(2)
  let found = 0 * vector(2)
  let k = 0
  while k lt 2
    let qbase = qidle[2 * k] + qidle[2 * k + 1]
    let j = 0
    while j lt 14
      let a = ascending[j] + 15 * k
      let b = ascending[j + 1] + 15 * k
      let ya = qnet[a] + qbase
      let yb = qnet[b] + qbase
      if found[k] eq 0 and ya le 0 and yb gt 0
        let balance[k] = err[a] - ya * (err[b] - err[a]) / (yb - ya)
        let found[k] = 1
      end
      let j = j + 1
    end
    let k = k + 1
  end

  * charge against Icp times the error at 10, 40 and 150 ps of each sign, less the charge at zero
  compose big values 7 8 9 10 13 14
  let worst = 0
  let k = 0
  while k lt 12
    let mode = floor(k / 6)
    let j = big[k - 6 * mode] + 15 * mode
    let icur = iup1
    if err[j] lt 0
      let icur = idn1
    end
    if mode eq 1
      let icur = iup2
      if err[j] lt 0
        let icur = idn2
      end
    end
    let worst = max(worst, abs((qnet[j] - qnet[15 * mode]) / (icur * err[j]) - 1))
    let k = k + 1
  end
  let charge_error_pct = 100 * worst

  * trim, charge per code and the static phase error it moves
  let qtrim1 = ($trimq1 - $trimq0) / 63
  let qtrim2 = ($trimq3 - $trimq2) / 63
  let trim_step_ps = 1e12 * qtrim1 / icp1
  let trim_step_2x_ps = 1e12 * qtrim2 / icp2
  let trim_range_ps = 31.5 * trim_step_ps
  let trim_range_2x_ps = 31.5 * trim_step_2x_ps
  let trim_step_diff_pct = 100 * (trim_step_2x_ps - trim_step_ps) / trim_step_ps

  let qbase1 = qidle[0] + qidle[1]
  let qbase2 = qidle[2] + qidle[3]
  * a sanity bound of the measurement only: a leg that conducts at all gives well over 20 uA, and the rows judge
  * the currents themselves (with the 2x legs tied off, 72 uA at ff is a figure, not a failed run)
  let bad = (iup1 lt 20e-6) + (idn1 lt 20e-6) + (iup2 lt 20e-6) + (idn2 lt 20e-6)
  let bad = bad + (qtrim1 le 0) + (qtrim2 le 0) + (slope[0] le 0) + (slope[1] le 0) + ($captot le 0)
  let bad = bad + (found[0] eq 0) + (found[1] eq 0)
  if bad gt 0
    echo "error: cpump: currents, trim, slope, capacitance or balance point out of range"
  else
    let vlo_v = $vlo_s
    let vmid_v = $vmid_s
    let vhi_v = $vhi_s
    let i_up_1x_ua = 1e6 * iup1
    let i_dn_1x_ua = 1e6 * idn1
    let i_up_2x_ua = 1e6 * iup2
    let i_dn_2x_ua = 1e6 * idn2
    let slope_1x_ua = 1e6 * slope[0]
    let slope_2x_ua = 1e6 * slope[1]
    let q_idle_1x_fc = 1e15 * qbase1
    let q_idle_2x_fc = 1e15 * qbase2
    let offset_1x_ps = -1e12 * (qnet[0] + qbase1) / slope[0]
    let offset_2x_ps = -1e12 * (qnet[15] + qbase2) / slope[1]
    let balance_1x_ps = 1e12 * balance[0]
    let balance_2x_ps = 1e12 * balance[1]
    let q_trim_1x_fc = 1e15 * qtrim1
    let q_trim_2x_fc = 1e15 * qtrim2
    let dump_excursion_mv = 1e3 * excursion
    let vctrl_cap_ff = 1e15 * $captot
    let pump_power_1x_uw = 1e6 * power[0]
    let pump_power_2x_uw = 1e6 * power[2]
    let bias_power_uw = 1e6 * power[1]
    echo "vlo_v = $&vlo_v"
    echo "vmid_v = $&vmid_v"
    echo "vhi_v = $&vhi_v"
    echo "i_up_1x_ua = $&i_up_1x_ua"
    echo "i_dn_1x_ua = $&i_dn_1x_ua"
    echo "i_up_2x_ua = $&i_up_2x_ua"
    echo "i_dn_2x_ua = $&i_dn_2x_ua"
    echo "i_spread_pct = $&i_spread_pct"
    echo "i_mismatch_pct = $&i_mismatch_pct"
    echo "i_mismatch_2x_pct = $&i_mismatch_2x_pct"
    let k = 0
    foreach name i_up_2x_vlo_ua i_up_2x_vhi_ua i_up_1x_vhi_ua i_up_1x_vlo_ua
      let value = 1e6 * iup[k + 1]
      echo "$name = $&value"
      let k = k + 1
    end
    let k = 0
    foreach name i_dn_2x_vlo_ua i_dn_2x_vhi_ua i_dn_1x_vhi_ua i_dn_1x_vlo_ua
      let value = 1e6 * idn[k + 1]
      echo "$name = $&value"
      let k = k + 1
    end
    let k = 0
    foreach name q0_1x_fc q_up_1x_1ps_fc q_dn_1x_1ps_fc q_up_1x_2ps_fc q_dn_1x_2ps_fc q_up_1x_5ps_fc q_dn_1x_5ps_fc q_up_1x_10ps_fc q_dn_1x_10ps_fc q_up_1x_40ps_fc q_dn_1x_40ps_fc q_up_1x_90ps_fc q_dn_1x_90ps_fc q_up_1x_150ps_fc q_dn_1x_150ps_fc q0_2x_fc q_up_2x_1ps_fc q_dn_2x_1ps_fc q_up_2x_2ps_fc q_dn_2x_2ps_fc q_up_2x_5ps_fc q_dn_2x_5ps_fc q_up_2x_10ps_fc q_dn_2x_10ps_fc q_up_2x_40ps_fc q_dn_2x_40ps_fc q_up_2x_90ps_fc q_dn_2x_90ps_fc q_up_2x_150ps_fc q_dn_2x_150ps_fc
      let value = 1e15 * qnet[k]
      echo "$name = $&value"
      let k = k + 1
    end
    echo "q_idle_1x_fc = $&q_idle_1x_fc"
    echo "q_idle_2x_fc = $&q_idle_2x_fc"
    echo "slope_1x_ua = $&slope_1x_ua"
    echo "slope_2x_ua = $&slope_2x_ua"
    echo "offset_1x_ps = $&offset_1x_ps"
    echo "offset_2x_ps = $&offset_2x_ps"
    echo "balance_1x_ps = $&balance_1x_ps"
    echo "balance_2x_ps = $&balance_2x_ps"
    echo "charge_error_pct = $&charge_error_pct"
    echo "dump_excursion_mv = $&dump_excursion_mv"
    echo "q_trim_1x_fc = $&q_trim_1x_fc"
    echo "q_trim_2x_fc = $&q_trim_2x_fc"
    echo "trim_step_ps = $&trim_step_ps"
    echo "trim_step_2x_ps = $&trim_step_2x_ps"
    echo "trim_range_ps = $&trim_range_ps"
    echo "trim_range_2x_ps = $&trim_range_2x_ps"
    echo "trim_step_diff_pct = $&trim_step_diff_pct"
    echo "vctrl_cap_ff = $&vctrl_cap_ff"
    echo "pump_power_1x_uw = $&pump_power_1x_uw"
    echo "pump_power_2x_uw = $&pump_power_2x_uw"
    echo "bias_power_uw = $&bias_power_uw"
  end
end

* run C, the approach to VMID with PRESET asserted, from VLO and from VHI
* The time constant runs from PRESET's rise to 1/e of the starting distance from VMID, taken from VMID at
* that instant. The filter's charge pulls the ladder's VMID towards VCTRL at once, so the approach is slow
* and not exponential, and 1/e is where the model's preset puts it after one time constant.
alterparam shift = -222.5n
reset
tran 20p 95n 0 20p
let failed = 0
let tend = time[length(time) - 1]
if tend lt 94.9e-9
  let failed = 1
end
let half = 0.5 * v(vdd)[0]
let tau = vector(2)
let k = 0
while k lt 2
  let lo = 4e-9 + 50e-9 * k
  let t0 = -1
  let vm = -1
  let vc = -1
  let t1 = -1
  meas tran t0 when v(preset)=half rise=1 td=lo > /dev/null
  meas tran vm find v(vmid) at=t0 > /dev/null
  meas tran vc find v(vctrl) at=t0 > /dev/null
  if t0 lt lo or vm lt 0 or vc lt 0 or abs(vc - vm) lt 0.05
    let failed = 1
  else
    let level = vm + (vc - vm) * exp(-1)
    meas tran t1 when v(vctrl)=level cross=1 td=t0 > /dev/null
    if t1 le t0 or t1 gt t0 + 40e-9
      let failed = 1
    end
    let tau[k] = t1 - t0
  end
  let k = k + 1
end
if failed ne 0
  echo "error: cpump: the preset run stopped early, or VCTRL did not reach 1/e of its distance from VMID"
else
  let preset_tau_up_ns = 1e9 * tau[0]
  let preset_tau_down_ns = 1e9 * tau[1]
  echo "preset_tau_up_ns = $&preset_tau_up_ns"
  echo "preset_tau_down_ns = $&preset_tau_down_ns"
end

* cost of the run
echo
shell sh $ROOT/benches/cost.sh
.endc

.end
