.subckt refbuf VDD VSS REF_IN REFP REFN REFT CKREF

* split into two phases
* the always-on transmission gate stands in for an inverter delay on the REFN side
Npi REFB REF_IN VDD VDD pmos_rvt L=20n nfin=8 $ drives three output stages
Nni REFB REF_IN VSS VSS nmos_rvt L=20n nfin=8 $ drives three output stages
Nnt REFD VDD REF_IN VSS nmos_rvt L=20n nfin=4 $ delay matched to refb
Npt REFD VSS REF_IN VDD pmos_rvt L=20n nfin=4 $ equal to its nmos, skew flat over corners

* mux reference drivers
* fast edges, because the muxes' input inverters turn a slow edge and their mismatch into skew
Npp REFP REFB VDD VDD pmos_rvt L=20n nfin=16 $ mux A and R inputs and wire
Nnp REFP REFB VSS VSS nmos_rvt L=20n nfin=16 $ mux A and R inputs and wire
Npn REFN REFD VDD VDD pmos_rvt L=20n nfin=16 $ same as refp driver
Nnn REFN REFD VSS VSS nmos_rvt L=20n nfin=16 $ same as refp driver

* divider and clock copies
Npr REFT REFB VDD VDD pmos_rvt L=20n nfin=2 $ one divider input
Nnr REFT REFB VSS VSS nmos_rvt L=20n nfin=2 $ one divider input
Npc CKREF REFB VDD VDD pmos_rvt L=20n nfin=6 $ 5f load, near refp timing
Nnc CKREF REFB VSS VSS nmos_rvt L=20n nfin=6 $ 5f load, near refp timing

cw_refb REFB VSS {0.15f*wl}
cw_refd REFD VSS {0.15f*wl}

.ends
