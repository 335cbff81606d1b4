.subckt dline VDD VSS REFP REFN SEL SELB VCTRL B0 B1 B2 B3 B4 T2P T2N T4P T4N

* injection mux and first half
xa VDD VSS REFP REFN T4N T4P SEL SELB AP AN injmux
xd1 VDD VSS AP AN D1P D1N VCTRL B0 B1 B2 B3 B4 dcell
xd2 VDD VSS D1P D1N D2P D2N VCTRL B0 B1 B2 B3 B4 dcell

* tap buffers
* each tap is sensed once, so mux A and replica F take the slow edge of dcell4 from the same devices
xt2 VDD VSS D2P D2N T2P T2N tapbuf

* second half behind a mux held on its feedback input
xb VDD VSS VSS VDD T2P T2N VSS VDD BP BN injmux
xd3 VDD VSS BP BN D3P D3N VCTRL B0 B1 B2 B3 B4 dcell
xd4 VDD VSS D3P D3N D4P D4N VCTRL B0 B1 B2 B3 B4 dcell
xt4 VDD VSS D4P D4N T4P T4N tapbuf

* dummy loads on the second tap
* the fourth tap also drives replica F and the two divider clock buffers, so the second gets the same
xdf VDD VSS VSS VDD T2P T2N VSS VDD DFP DFN injmux
xdq1 VDD VSS T2P T2N DQP qbuf
xdq2 VDD VSS T2N T2P DQN qbuf

* wiring between blocks
cw_ap AP VSS {1f*wl}
cw_an AN VSS {1f*wl}
cw_d1p D1P VSS {1f*wl}
cw_d1n D1N VSS {1f*wl}
cw_d2p D2P VSS {1f*wl}
cw_d2n D2N VSS {1f*wl}
cw_t2p T2P VSS {1f*wl}
cw_t2n T2N VSS {1f*wl}
cw_bp BP VSS {1f*wl}
cw_bn BN VSS {1f*wl}
cw_d3p D3P VSS {1f*wl}
cw_d3n D3N VSS {1f*wl}
cw_d4p D4P VSS {1f*wl}
cw_d4n D4N VSS {1f*wl}
cw_t4p T4P VSS {1f*wl}
cw_t4n T4N VSS {1f*wl}
cw_dfp DFP VSS {1f*wl}
cw_dfn DFN VSS {1f*wl}
cw_dqp DQP VSS {1f*wl}
cw_dqn DQN VSS {1f*wl}

.ends
