.subckt dcell VDD VSS INP INN OUTP OUTN VCTRL B0 B1 B2 B3 B4

* input pair and latch
Nip OUTP INN VSS VSS nmos_slvt L=20n nfin=56 $ 14 fins x 4 for matching, keeps band 0 tuning
Nin OUTN INP VSS VSS nmos_slvt L=20n nfin=56 $ 14 fins x 4 for matching, keeps band 0 tuning
Nxp OUTP OUTN VDD VDD pmos_slvt L=20n nfin=24 $ 6 fins x 4, a stronger latch stops band 0 tuning
Nxn OUTN OUTP VDD VDD pmos_slvt L=20n nfin=24 $ 6 fins x 4, a stronger latch stops band 0 tuning

* control pair
* A wide pair on a large resistor stays degenerated up to VHI, where a narrow one nears threshold and the gain falls 30% at ff.
Ncp OUTP VCTRL SCP VDD pmos_slvt L=40n nfin=96 $ 24 fins x 4, twice minimum length for flicker noise
Ncn OUTN VCTRL SCN VDD pmos_slvt L=40n nfin=96 $ 24 fins x 4, twice minimum length for flicker noise
rdp VDD SCP {750*rfac} $ 3k / 4 with the pair, so the gain stays
rdn VDD SCN {750*rfac} $ 3k / 4 with the pair, so the gain stays

* band switches
* The long switches leave part of each capacitor behind them at band 0 edges, so the step from band 0 to band 1 stays inside the band 0 span.
Nsp0 OUTP B0 CP0 VSS nmos_slvt L=80n nfin=4 $ lsb, 1 fin x 4
Nsp1 OUTP B1 CP1 VSS nmos_slvt L=80n nfin=8 $ scaled with its capacitor
Nsp2 OUTP B2 CP2 VSS nmos_slvt L=80n nfin=16 $ scaled with its capacitor
Nsp3 OUTP B3 CP3 VSS nmos_slvt L=80n nfin=32 $ scaled with its capacitor
Nsp4 OUTP B4 CP4 VSS nmos_slvt L=80n nfin=64 $ scaled with its capacitor
Nsn0 OUTN B0 CN0 VSS nmos_slvt L=80n nfin=4 $ lsb, 1 fin x 4
Nsn1 OUTN B1 CN1 VSS nmos_slvt L=80n nfin=8 $ scaled with its capacitor
Nsn2 OUTN B2 CN2 VSS nmos_slvt L=80n nfin=16 $ scaled with its capacitor
Nsn3 OUTN B3 CN3 VSS nmos_slvt L=80n nfin=32 $ scaled with its capacitor
Nsn4 OUTN B4 CN4 VSS nmos_slvt L=80n nfin=64 $ scaled with its capacitor

* band capacitors
cp0 CP0 VSS {3.8f*cfac} $ 0.95f x 4, sets the slowest band at ff
cp1 CP1 VSS {7.6f*cfac}
cp2 CP2 VSS {15.2f*cfac}
cp3 CP3 VSS {30.4f*cfac}
cp4 CP4 VSS {60.8f*cfac}
cn0 CN0 VSS {3.8f*cfac} $ 0.95f x 4, sets the slowest band at ff
cn1 CN1 VSS {7.6f*cfac}
cn2 CN2 VSS {15.2f*cfac}
cn3 CN3 VSS {30.4f*cfac}
cn4 CN4 VSS {60.8f*cfac}

* plate bleeders
* an open switch leaves its plate with no dc path, and the operating point is then singular, so each plate is bled to VSS
rp0 CP0 VSS {1meg*rfac}
rp1 CP1 VSS {1meg*rfac}
rp2 CP2 VSS {1meg*rfac}
rp3 CP3 VSS {1meg*rfac}
rp4 CP4 VSS {1meg*rfac}
rn0 CN0 VSS {1meg*rfac}
rn1 CN1 VSS {1meg*rfac}
rn2 CN2 VSS {1meg*rfac}
rn3 CN3 VSS {1meg*rfac}
rn4 CN4 VSS {1meg*rfac}

* output load
* The unscaled cell's 1 fF output wire would be 4 fF scaled, and the line keeps its 1 fF wires, so each output carries
* the other 3 fF. Without it the band step at the ss lock band was 6.3% against 5.2% unscaled, and the gain 30% higher.
cfp OUTP VSS {3f*cfac}
cfn OUTN VSS {3f*cfac}

cw_scp SCP VSS {0.15f*wl}
cw_scn SCN VSS {0.15f*wl}
cw_cp0 CP0 VSS {0.15f*wl}
cw_cp1 CP1 VSS {0.15f*wl}
cw_cp2 CP2 VSS {0.15f*wl}
cw_cp3 CP3 VSS {0.15f*wl}
cw_cp4 CP4 VSS {0.15f*wl}
cw_cn0 CN0 VSS {0.15f*wl}
cw_cn1 CN1 VSS {0.15f*wl}
cw_cn2 CN2 VSS {0.15f*wl}
cw_cn3 CN3 VSS {0.15f*wl}
cw_cn4 CN4 VSS {0.15f*wl}

.ends
