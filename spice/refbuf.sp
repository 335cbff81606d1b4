.subckt refbuf VDD VSS REF_IN REFP REFN REFT CKREF

* split into two phases
* the always-on transmission gate stands in for an inverter delay on the REFN side
Npi REFB REF_IN VDD VDD pmos_rvt L=20n nfin=32 $ drives three output stages, 64-fin mux drivers among them
Nni REFB REF_IN VSS VSS nmos_rvt L=20n nfin=32 $ drives three output stages, 64-fin mux drivers among them
Nnt REFD VDD REF_IN VSS nmos_rvt L=20n nfin=16 $ delay matched to refb, scaled with the first inverter
Npt REFD VSS REF_IN VDD pmos_rvt L=20n nfin=16 $ equal to its nmos, skew flat over corners

* mux reference drivers
* fast edges, because the muxes' input inverters turn a slow edge and their mismatch into skew
Npp REFP REFB VDD VDD pmos_rvt L=20n nfin=64 $ mux A and R inputs (84 fins each) and wire
Nnp REFP REFB VSS VSS nmos_rvt L=20n nfin=64 $ mux A and R inputs (84 fins each) and wire
Npn REFN REFD VDD VDD pmos_rvt L=20n nfin=64 $ same as refp driver
Nnn REFN REFD VSS VSS nmos_rvt L=20n nfin=64 $ same as refp driver

* divider and clock copies
Npr REFT REFB VDD VDD pmos_rvt L=20n nfin=8 $ the divider's window stacks, about 3.5 fF
Nnr REFT REFB VSS VSS nmos_rvt L=20n nfin=8 $ the divider's window stacks, about 3.5 fF
Npc CKREF REFB VDD VDD pmos_rvt L=20n nfin=6 $ 5f load, near refp timing
Nnc CKREF REFB VSS VSS nmos_rvt L=20n nfin=6 $ 5f load, near refp timing

cw_refb REFB VSS {0.15f*wl}
cw_refd REFD VSS {0.15f*wl}

.ends
