.subckt cpump VDD VSS UP UPB DN DNB WIDE PUMP_EN PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VMID VCTRL

* reference
* The bias block sinks 10 uA out of IBIAS, so every current below is a ratio of that sink.
Npref IBIAS IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ 0.5 uA per fin
Npmir nref IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ 1:1 copy for nmos side
Nnref nref nref VSS VSS nmos_slvt L=40n nfin=20 $ matches sink density
* The steering edges kick both gate lines through the large legs, 30 mV on nref without these.
cnref nref VSS {200f*cfac}
cpref IBIAS VDD {200f*cfac}

* source legs
* Both legs carry the same switch in their source, so 2x is twice 1x at every corner and the trim,
* which doubles exactly, keeps its step in time.
Npon1 p1x VSS VDD VDD pmos_slvt L=20n nfin=64 $ always on, matches npwide
Npsrc1 psrc IBIAS p1x VDD pmos_slvt L=40n nfin=182 $ 80 uA at mid window
Npwide p2x wideb VDD VDD pmos_slvt L=20n nfin=64 $ few mV drop
Npsrc2 psrc IBIAS p2x VDD pmos_slvt L=40n nfin=182 $ as npsrc1

* sink legs
Nnon1 n1x VDD VSS VSS nmos_slvt L=20n nfin=64 $ always on, matches nnwide
Nnsrc1 nsrc nref n1x VSS nmos_slvt L=40n nfin=164 $ 80 uA, balances the source
Nnwide n2x WIDE VSS VSS nmos_slvt L=20n nfin=64 $ few mV drop
Nnsrc2 nsrc nref n2x VSS nmos_slvt L=40n nfin=164 $ as nnsrc1

* local drivers
* Each side takes one pfd output through a gate with PUMP_EN and an inverter, so the start of a pulse
* passes one nmos and one pmos edge on both sides. The dump gate follows one stage later, so a pulse
* starts make-before-break and ends with the charge of the leg node handed to the dump node.
Nupan1 upa UP upamid VSS nmos_slvt L=20n nfin=6 $ nand, series pair at twice the width
Nupan2 upamid PUMP_EN VSS VSS nmos_slvt L=20n nfin=6
Nupap1 upa UP VDD VDD pmos_slvt L=20n nfin=4
Nupap2 upa PUMP_EN VDD VDD pmos_slvt L=20n nfin=4
Nupin upi upa VSS VSS nmos_slvt L=20n nfin=6 $ drives 54 fins of switch
Nupip upi upa VDD VDD pmos_slvt L=20n nfin=8
Nupbin upbi upi VSS VSS nmos_slvt L=20n nfin=4 $ 30 fins of switch
Nupbip upbi upi VDD VDD pmos_slvt L=20n nfin=4
Ndnap1 dnamid DNB VDD VDD pmos_slvt L=20n nfin=8 $ nor, series pair at twice the width
Ndnap2 dna enb dnamid VDD pmos_slvt L=20n nfin=8
Ndnan1 dna DNB VSS VSS nmos_slvt L=20n nfin=3
Ndnan2 dna enb VSS VSS nmos_slvt L=20n nfin=3
Ndnbin dnbi dna VSS VSS nmos_slvt L=20n nfin=6 $ drives 54 fins of switch
Ndnbip dnbi dna VDD VDD pmos_slvt L=20n nfin=8
Ndnin dni dnbi VSS VSS nmos_slvt L=20n nfin=4 $ 30 fins of switch
Ndnip dni dnbi VDD VDD pmos_slvt L=20n nfin=4
Nupbloadn upbx UPB VSS VSS nmos_slvt L=20n nfin=6 $ loads UPB as UP
Nupbloadp upbx UPB VDD VDD pmos_slvt L=20n nfin=4
Ndnloadn dnx DN VSS VSS nmos_slvt L=20n nfin=3 $ loads DN as DNB
Ndnloadp dnx DN VDD VDD pmos_slvt L=20n nfin=8

* steering
* The output switches sit on VCTRL itself, with no enable gate in series, so both sides keep
* their headroom at the ends of the window.
Npdn VCTRL dnbi psrc VDD pmos_slvt L=20n nfin=30 $ 70 mV drop at 160 uA
Npdump dump dni psrc VDD pmos_slvt L=20n nfin=30 $ matches npdn
Nnup VCTRL upi nsrc VSS nmos_slvt L=20n nfin=30 $ 70 mV drop at 160 uA
Nndump dump upbi nsrc VSS nmos_slvt L=20n nfin=30 $ matches nnup

* mode inverters
Nwideinvn wideb WIDE VSS VSS nmos_rvt L=20n nfin=1 $ static
Nwideinvp wideb WIDE VDD VDD pmos_rvt L=20n nfin=1 $ static
Neninvn enb PUMP_EN VSS VSS nmos_rvt L=20n nfin=1 $ static
Neninvp enb PUMP_EN VDD VDD pmos_rvt L=20n nfin=1 $ static

* balance legs
* While only one side steers into VCTRL, the other side's current still enters the dump node.
* These legs take it out again for the length of the pulse, so the buffer only restores the
* remainder. They run in strong inversion from their own diodes, so a drain switch and its drop
* cost them little current and their switching stays off nref and IBIAS.
Nbalpref nbal IBIAS VDD VDD pmos_slvt L=40n nfin=20 $ 10 uA
Nbalnd nbal nbal VSS VSS nmos_slvt L=20n nfin=1 $ 10 uA a fin, strong inversion
Nbalnref pbal nref VSS VSS nmos_slvt L=40n nfin=20 $ 10 uA
Nbalpd pbal pbal VDD VDD pmos_slvt L=20n nfin=1 $ 10 uA a fin, strong inversion
Nbsink1 bsink nbal VSS VSS nmos_slvt L=20n nfin=8 $ 80 uA with up
Nbsink2 bsink nbal bsinkw VSS nmos_slvt L=20n nfin=8 $ 80 uA more at 2x
Nbsinkw bsinkw WIDE VSS VSS nmos_slvt L=20n nfin=32 $ static, as nnwide
Nbsinksw dump upi bsink VSS nmos_slvt L=20n nfin=24 $ drain switch, its drop leaves the leg saturated
Nbsrc1 bsrc pbal VDD VDD pmos_slvt L=20n nfin=8 $ 80 uA with dn
Nbsrc2 bsrc pbal bsrcw VDD pmos_slvt L=20n nfin=8 $ 80 uA more at 2x
Nbsrcw bsrcw wideb VDD VDD pmos_slvt L=20n nfin=32 $ static, as npwide
Nbsrcsw dump dnbi bsrc VDD pmos_slvt L=20n nfin=24 $ as nbsinksw
* The capacitor holds the dump node while the balance legs differ from the steered side by up
* to 25 uA, 12 mV after 150 ps at 2x.
cdump dump VSS {300f*cfac}

* dump buffer
* It restores the dump node between comparisons and carries the idle difference of the legs.
Nbufin1 bufdiode VCTRL buftail VSS nmos_slvt L=20n nfin=16 $ low vgs, works at 0.25 V
Nbufin2 dump dump buftail VSS nmos_slvt L=20n nfin=16 $ matches nbufin1
Nbufld1 bufdiode bufdiode VDD VDD pmos_slvt L=40n nfin=16 $ mirror load
Nbufld2 dump bufdiode VDD VDD pmos_slvt L=40n nfin=16 $ mirror load
Nbuftail buftail nref VSS VSS nmos_slvt L=40n nfin=80 $ 40 uA, idle offset under 10 mV at mid window

* preset
Npreset VCTRL PRESET VMID VSS nmos_lvt L=20n nfin=12 $ takes the filter to VMID within the reset, lvt for low off leakage

* trim
* Code 32 balances the fixed source against the dac sink. Both double with WIDE, so a code moves
* the static phase error by the same time at 1x and 2x. Every leg is steered, never left floating,
* and an unused one sinks from VDD.
Ntrimpref ntrim IBIAS VDD VDD pmos_slvt L=40n nfin=1 $ 0.5 uA
Ntrimpref2 trimref2 IBIAS VDD VDD pmos_slvt L=40n nfin=1 $ second 0.5 uA for 2x
Ntrimref2on ntrim wideb trimref2 VDD pmos_slvt L=20n nfin=1 $ nA level
Ntrimref2off trimref2 wideb VSS VSS nmos_slvt L=20n nfin=1 $ nA level
Ntrimnref ntrim ntrim VSS VSS nmos_rvt L=40n nfin=34 $ 15 nA per dac fin, rvt keeps vds above 4 kT/q
Ntrimfix VCTRL IBIAS VDD VDD pmos_slvt L=40n nfin=1 $ 32 lsb into vctrl
Ntrimfix2 trimfix2 IBIAS VDD VDD pmos_slvt L=40n nfin=1 $ 32 more lsb at 2x
Ntrimfix2on VCTRL wideb trimfix2 VDD pmos_slvt L=20n nfin=1 $ nA level
Ntrimfix2off trimfix2 wideb VSS VSS nmos_slvt L=20n nfin=1 $ nA level
Ntrim0 trimd0 ntrim VSS VSS nmos_rvt L=40n nfin=1 $ 1 lsb
Ntrim1 trimd1 ntrim VSS VSS nmos_rvt L=40n nfin=2 $ 2 lsb
Ntrim2 trimd2 ntrim VSS VSS nmos_rvt L=40n nfin=4 $ 4 lsb
Ntrim3 trimd3 ntrim VSS VSS nmos_rvt L=40n nfin=8 $ 8 lsb
Ntrim4 trimd4 ntrim VSS VSS nmos_rvt L=40n nfin=16 $ 16 lsb
Ntrim5 trimd5 ntrim VSS VSS nmos_rvt L=40n nfin=32 $ 32 lsb
Ntrimon0 VCTRL TRIM0 trimd0 VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimon1 VCTRL TRIM1 trimd1 VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimon2 VCTRL TRIM2 trimd2 VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimon3 VCTRL TRIM3 trimd3 VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimon4 VCTRL TRIM4 trimd4 VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimon5 VCTRL TRIM5 trimd5 VSS nmos_rvt L=20n nfin=1 $ nA level
Ntrimoff0 trimd0 TRIM0 VDD VDD pmos_rvt L=20n nfin=1 $ nA level
Ntrimoff1 trimd1 TRIM1 VDD VDD pmos_rvt L=20n nfin=1 $ nA level
Ntrimoff2 trimd2 TRIM2 VDD VDD pmos_rvt L=20n nfin=1 $ nA level
Ntrimoff3 trimd3 TRIM3 VDD VDD pmos_rvt L=20n nfin=1 $ nA level
Ntrimoff4 trimd4 TRIM4 VDD VDD pmos_rvt L=20n nfin=1 $ nA level
Ntrimoff5 trimd5 TRIM5 VDD VDD pmos_rvt L=20n nfin=1 $ nA level

* wiring
cw_nref nref VSS {0.15f*wl}
cw_psrc psrc VSS {0.15f*wl}
cw_p1x p1x VSS {0.15f*wl}
cw_p2x p2x VSS {0.15f*wl}
cw_nsrc nsrc VSS {0.15f*wl}
cw_n1x n1x VSS {0.15f*wl}
cw_n2x n2x VSS {0.15f*wl}
cw_upi upi VSS {0.15f*wl}
cw_upbi upbi VSS {0.15f*wl}
cw_dnbi dnbi VSS {0.15f*wl}
cw_dni dni VSS {0.15f*wl}
cw_upa upa VSS {0.15f*wl}
cw_upamid upamid VSS {0.15f*wl}
cw_dna dna VSS {0.15f*wl}
cw_dnamid dnamid VSS {0.15f*wl}
cw_upbx upbx VSS {0.15f*wl}
cw_dnx dnx VSS {0.15f*wl}
cw_dump dump VSS {0.15f*wl}
cw_wideb wideb VSS {0.15f*wl}
cw_enb enb VSS {0.15f*wl}
cw_nbal nbal VSS {0.15f*wl}
cw_pbal pbal VSS {0.15f*wl}
cw_bsink bsink VSS {0.15f*wl}
cw_bsinkw bsinkw VSS {0.15f*wl}
cw_bsrc bsrc VSS {0.15f*wl}
cw_bsrcw bsrcw VSS {0.15f*wl}
cw_bufdiode bufdiode VSS {0.15f*wl}
cw_buftail buftail VSS {0.15f*wl}
cw_ntrim ntrim VSS {0.15f*wl}
cw_trimref2 trimref2 VSS {0.15f*wl}
cw_trimfix2 trimfix2 VSS {0.15f*wl}
cw_trimd0 trimd0 VSS {0.15f*wl}
cw_trimd1 trimd1 VSS {0.15f*wl}
cw_trimd2 trimd2 VSS {0.15f*wl}
cw_trimd3 trimd3 VSS {0.15f*wl}
cw_trimd4 trimd4 VSS {0.15f*wl}
cw_trimd5 trimd5 VSS {0.15f*wl}
.ends
