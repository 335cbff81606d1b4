.subckt cpump VDD VSS UP UPB DN DNB WIDE PUMP_EN PRESET TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VMID VCTRL

* reference diode, 10 uA sunk by the bias block gives 0.35 V across it
rdiode VDD IBIAS 35k
breference reference VSS v=v(VDD,IBIAS)/35k*1e6

* switches and modes, read at half supply
bup up_on VSS v=0.25*(2+tanh((v(UP,VSS)-0.5*v(VDD,VSS))/0.02)-tanh((v(UPB,VSS)-0.5*v(VDD,VSS))/0.02))
bdn dn_on VSS v=0.25*(2+tanh((v(DN,VSS)-0.5*v(VDD,VSS))/0.02)-tanh((v(DNB,VSS)-0.5*v(VDD,VSS))/0.02))
bwide wide_on VSS v=0.5*(1+tanh((v(WIDE,VSS)-0.5*v(VDD,VSS))/0.02))
bpreset preset_on VSS v=0.5*(1+tanh((v(PRESET,VSS)-0.5*v(VDD,VSS))/0.02))
benable enable VSS v=0.5*(1+tanh((v(PUMP_EN,VSS)-0.5*v(VDD,VSS))/0.02))*(1-v(preset_on,VSS))

* trim code, 32 is balanced
btrim trim VSS v=1*0.5*(1+tanh((v(TRIM0,VSS)-0.5*v(VDD,VSS))/0.02))
+ +2*0.5*(1+tanh((v(TRIM1,VSS)-0.5*v(VDD,VSS))/0.02))
+ +4*0.5*(1+tanh((v(TRIM2,VSS)-0.5*v(VDD,VSS))/0.02))
+ +8*0.5*(1+tanh((v(TRIM3,VSS)-0.5*v(VDD,VSS))/0.02))
+ +16*0.5*(1+tanh((v(TRIM4,VSS)-0.5*v(VDD,VSS))/0.02))
+ +32*0.5*(1+tanh((v(TRIM5,VSS)-0.5*v(VDD,VSS))/0.02))-32

* pump, 80 uA per leg at 10 uA reference, up discharges vctrl
* trim is a steady current of 16 nA per lsb, codes above 32 discharge vctrl
bpump VSS VCTRL i=1u*v(enable,VSS)*(8*v(reference,VSS)*(1+v(wide_on,VSS))
+ *(v(dn_on,VSS)*tanh(v(VDD,VCTRL)/0.05)-v(up_on,VSS)*tanh(v(VCTRL,VSS)/0.05))
+ -v(reference,VSS)*v(trim,VSS)/625)

* preset to vmid
bhold VSS VCTRL i=10m*v(preset_on,VSS)*v(VMID,VCTRL)

* keeps vctrl defined at dc while the pump is off
rleak VCTRL VMID 1t

.ends
