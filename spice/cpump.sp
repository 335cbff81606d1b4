.subckt cpump VDD VSS UP UPB DN DNB WIDE PUMP_EN PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VMID VCTRL

* reference
* The bias block sinks 10 uA out of IBIAS, so every current below is a ratio of that sink.
Npref IBIAS IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ 0.5 uA per fin
Npmir nref IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ 1:1 copy for nmos side
Nnref nref nref VSS VSS nmos_slvt L=40n nfin=20 $ matches sink density

* source legs
Npsrc1 psrc IBIAS VDD VDD pmos_slvt L=40n nfin=156 $ 80 uA at mid window
Npwide pwide wideb VDD VDD pmos_slvt L=20n nfin=64 $ few mV drop
Npsrc2 psrc IBIAS pwide VDD pmos_slvt L=40n nfin=188 $ makes up switch losses at 2x

* sink legs
Nnsrc1 nsrc nref VSS VSS nmos_slvt L=40n nfin=140 $ 80 uA, balances the source
Nnwide nwide WIDE VSS VSS nmos_slvt L=20n nfin=64 $ few mV drop
Nnsrc2 nsrc nref nwide VSS nmos_slvt L=40n nfin=168 $ makes up switch losses at 2x

* steering
Npdn out DNB psrc VDD pmos_slvt L=20n nfin=20 $ 0.1 V drop at 160 uA
Npdump dump DN psrc VDD pmos_slvt L=20n nfin=20 $ matches npdn
Npoff dump PUMP_EN psrc VDD pmos_slvt L=20n nfin=20 $ matches npdump
Nnup out UP nsrc VSS nmos_slvt L=20n nfin=20 $ 0.1 V drop at 160 uA
Nndump dump UPB nsrc VSS nmos_slvt L=20n nfin=20 $ matches nnup
Nnoff dump enb nsrc VSS nmos_slvt L=20n nfin=20 $ matches nndump

* output enable
Nnen out PUMP_EN VCTRL VSS nmos_slvt L=20n nfin=40 $ 30 mV drop at 160 uA
Npen out enb VCTRL VDD pmos_slvt L=20n nfin=40 $ 30 mV drop at 160 uA

* mode inverters
Nwideinvn wideb WIDE VSS VSS nmos_rvt L=20n nfin=1 $ static
Nwideinvp wideb WIDE VDD VDD pmos_rvt L=20n nfin=1 $ static
Neninvn enb PUMP_EN VSS VSS nmos_rvt L=20n nfin=1 $ static
Neninvp enb PUMP_EN VDD VDD pmos_rvt L=20n nfin=1 $ static

* dump buffer
Nbufin1 bufdiode VCTRL buftail VSS nmos_slvt L=20n nfin=8 $ low vgs, works at 0.25 V
Nbufin2 dump dump buftail VSS nmos_slvt L=20n nfin=8 $ matches nbufin1
Nbufld1 bufdiode bufdiode VDD VDD pmos_slvt L=40n nfin=8 $ mirror load
Nbufld2 dump bufdiode VDD VDD pmos_slvt L=40n nfin=8 $ mirror load
Nbuftail buftail nref VSS VSS nmos_slvt L=40n nfin=40 $ 20 uA, covers leg mismatch

* preset
Npreset VCTRL PRESET VMID VSS nmos_lvt L=20n nfin=4 $ lvt for low off leakage

* trim
* Code 32 balances the fixed 0.5 uA source against the dac sink. The dac lsb is 16 nA.
Ntrimpref ntrim IBIAS VDD VDD pmos_slvt L=40n nfin=1 $ 0.5 uA
Ntrimnref ntrim ntrim VSS VSS nmos_slvt L=40n nfin=36 $ 16 nA per dac fin
Ntrimfix VCTRL IBIAS VDD VDD pmos_slvt L=40n nfin=1 $ 32 lsb into vctrl
Ntrim0 VCTRL ntrim trimsrc0 VSS nmos_slvt L=40n nfin=1 $ 1 lsb
Ntrim1 VCTRL ntrim trimsrc1 VSS nmos_slvt L=40n nfin=2 $ 2 lsb
Ntrim2 VCTRL ntrim trimsrc2 VSS nmos_slvt L=40n nfin=4 $ 4 lsb
Ntrim3 VCTRL ntrim trimsrc3 VSS nmos_slvt L=40n nfin=8 $ 8 lsb
Ntrim4 VCTRL ntrim trimsrc4 VSS nmos_slvt L=40n nfin=16 $ 16 lsb
Ntrim5 VCTRL ntrim trimsrc5 VSS nmos_slvt L=40n nfin=32 $ 32 lsb
Ntrimsw0 trimsrc0 TRIM0 VSS VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimsw1 trimsrc1 TRIM1 VSS VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimsw2 trimsrc2 TRIM2 VSS VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimsw3 trimsrc3 TRIM3 VSS VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimsw4 trimsrc4 TRIM4 VSS VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimsw5 trimsrc5 TRIM5 VSS VSS nmos_rvt L=20n nfin=1 $ nA level

* wiring
cw_nref nref VSS {0.15f*wl}
cw_psrc psrc VSS {0.15f*wl}
cw_pwide pwide VSS {0.15f*wl}
cw_nsrc nsrc VSS {0.15f*wl}
cw_nwide nwide VSS {0.15f*wl}
cw_out out VSS {0.15f*wl}
cw_dump dump VSS {0.15f*wl}
cw_wideb wideb VSS {0.15f*wl}
cw_enb enb VSS {0.15f*wl}
cw_bufdiode bufdiode VSS {0.15f*wl}
cw_buftail buftail VSS {0.15f*wl}
cw_ntrim ntrim VSS {0.15f*wl}
cw_trimsrc0 trimsrc0 VSS {0.15f*wl}
cw_trimsrc1 trimsrc1 VSS {0.15f*wl}
cw_trimsrc2 trimsrc2 VSS {0.15f*wl}
cw_trimsrc3 trimsrc3 VSS {0.15f*wl}
cw_trimsrc4 trimsrc4 VSS {0.15f*wl}
cw_trimsrc5 trimsrc5 VSS {0.15f*wl}
.ends
