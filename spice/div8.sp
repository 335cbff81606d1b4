.subckt div8 VDD VSS CKP CKN REFT INJ_EN ALIGN SEL SELB FBEN DIVPH0 DIVPH1 DIVPH2 DIVPH3

* slvt throughout, for speed and because a node cut off between two off rvt pmos devices is left
* numerically floating at -40 C, which makes the operating point fail

* release latches
* arm clears with ALIGN and sets only while REFT is low, and park, set with ALIGN, clears on the next
* REFT rise with arm set, so the first REFT rise after ALIGN falls releases the divider
Nar1 arm ALIGN VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nar2 arm REFT armmid VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nar3 armmid armb VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nar4 armtop ALIGN VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nar5 arm REFT armtop VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nar6 arm armb armtop VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nar7 armb arm VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nar8 armb arm VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Npk1 park arm parkmid VSS nmos_slvt L=20n nfin=2 $ release edge
Npk2 parkmid REFT VSS VSS nmos_slvt L=20n nfin=2 $ release edge
Npk3 parkmid parkb VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Npk4 park arm VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Npk5 parktop REFT VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Npk6 park parkb parktop VDD pmos_slvt L=20n nfin=1 $ min, static logic
Npk7 parkb park VSS VSS nmos_slvt L=20n nfin=8 $ five slave gates and both window stacks
Npk8 parkb park VDD VDD pmos_slvt L=20n nfin=8 $ five slave gates and both window stacks

* stage 0, takes not Q3, held at 0 while parked
Nd01 next0 DIVPH3 VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nd02 next0 park VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nd03 next0top DIVPH3 VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nd04 next0 park next0top VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nm01 next0 CKP master0 VSS nmos_slvt L=20n nfin=1 $ master pass gate
Nm02 next0 CKN master0 VDD pmos_slvt L=20n nfin=1 $ master pass gate
Nm03 master0b master0 VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nm04 master0b master0 VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nm05 master0f master0b VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Nm06 master0f master0b VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Nm07 master0f CKN master0 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Nm08 master0f CKP master0 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate
Ns01 master0b CKN slave0 VSS nmos_slvt L=20n nfin=1 $ slave pass gate
Ns02 master0b CKP slave0 VDD pmos_slvt L=20n nfin=1 $ slave pass gate
Ns03 DIVPH0 slave0 VSS VSS nmos_slvt L=20n nfin=1 $ drives the logic input and stage 1
Ns04 DIVPH0 park VSS VSS nmos_slvt L=20n nfin=1 $ forces 0 while parked
Ns05 slave0top park VDD VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns06 DIVPH0 slave0 slave0top VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns07 slave0f DIVPH0 VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Ns08 slave0f DIVPH0 VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Ns09 slave0f CKP slave0 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Ns10 slave0f CKN slave0 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate

* stage 1
Nm11 DIVPH0 CKP master1 VSS nmos_slvt L=20n nfin=1 $ master pass gate
Nm12 DIVPH0 CKN master1 VDD pmos_slvt L=20n nfin=1 $ master pass gate
Nm13 master1b master1 VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nm14 master1b master1 VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nm15 master1f master1b VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Nm16 master1f master1b VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Nm17 master1f CKN master1 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Nm18 master1f CKP master1 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate
Ns11 master1b CKN slave1 VSS nmos_slvt L=20n nfin=1 $ slave pass gate
Ns12 master1b CKP slave1 VDD pmos_slvt L=20n nfin=1 $ slave pass gate
Ns13 DIVPH1 slave1 VSS VSS nmos_slvt L=20n nfin=1 $ drives the logic input and stage 2
Ns14 DIVPH1 park VSS VSS nmos_slvt L=20n nfin=1 $ forces 0 while parked
Ns15 slave1top park VDD VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns16 DIVPH1 slave1 slave1top VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns17 slave1f DIVPH1 VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Ns18 slave1f DIVPH1 VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Ns19 slave1f CKP slave1 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Ns20 slave1f CKN slave1 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate

* stage 2, takes Q1 and (Q0 or Q2), so every illegal state returns to the cycle
Nd21 next2 slave1f VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nd22 next2 slave0f next2mid VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nd23 next2mid slave2f VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nd24 next2top slave1f VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nd25 next2 slave0f next2top VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nd26 next2 slave2f next2top VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nm21 next2 CKP master2 VSS nmos_slvt L=20n nfin=1 $ master pass gate
Nm22 next2 CKN master2 VDD pmos_slvt L=20n nfin=1 $ master pass gate
Nm23 master2b master2 VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nm24 master2b master2 VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nm25 master2f master2b VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Nm26 master2f master2b VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Nm27 master2f CKN master2 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Nm28 master2f CKP master2 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate
Ns21 master2b CKN slave2 VSS nmos_slvt L=20n nfin=1 $ slave pass gate
Ns22 master2b CKP slave2 VDD pmos_slvt L=20n nfin=1 $ slave pass gate
Ns23 DIVPH2 slave2 VSS VSS nmos_slvt L=20n nfin=1 $ drives the logic input and stage 3
Ns24 DIVPH2 park VSS VSS nmos_slvt L=20n nfin=1 $ forces 0 while parked
Ns25 slave2top park VDD VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns26 DIVPH2 slave2 slave2top VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns27 slave2f DIVPH2 VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Ns28 slave2f DIVPH2 VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Ns29 slave2f CKP slave2 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Ns30 slave2f CKN slave2 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate

* stage 3
Nm31 DIVPH2 CKP master3 VSS nmos_slvt L=20n nfin=1 $ master pass gate
Nm32 DIVPH2 CKN master3 VDD pmos_slvt L=20n nfin=1 $ master pass gate
Nm33 master3b master3 VSS VSS nmos_slvt L=20n nfin=1 $ min, static logic
Nm34 master3b master3 VDD VDD pmos_slvt L=20n nfin=1 $ min, static logic
Nm35 master3f master3b VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Nm36 master3f master3b VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Nm37 master3f CKN master3 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Nm38 master3f CKP master3 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate
Ns31 master3b CKN slave3 VSS nmos_slvt L=20n nfin=1 $ slave pass gate
Ns32 master3b CKP slave3 VDD pmos_slvt L=20n nfin=1 $ slave pass gate
Ns33 DIVPH3 slave3 VSS VSS nmos_slvt L=20n nfin=1 $ drives the logic input and stage 0
Ns34 DIVPH3 park VSS VSS nmos_slvt L=20n nfin=1 $ forces 0 while parked
Ns35 slave3top park VDD VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns36 DIVPH3 slave3 slave3top VDD pmos_slvt L=20n nfin=2 $ series pair, drives the logic input
Ns37 slave3f DIVPH3 VSS VSS nmos_slvt L=20n nfin=1 $ keeper inverter
Ns38 slave3f DIVPH3 VDD VDD pmos_slvt L=20n nfin=1 $ keeper inverter
Ns39 slave3f CKP slave3 VSS nmos_slvt L=20n nfin=1 $ keeper pass gate
Ns40 slave3f CKN slave3 VDD pmos_slvt L=20n nfin=1 $ keeper pass gate

* window enable in state 1000
Ng1 gateb DIVPH3 gatemid1 VSS nmos_slvt L=20n nfin=8 $ stack of three into the 32-fin window gates
Ng2 gatemid1 slave2f gatemid2 VSS nmos_slvt L=20n nfin=8 $ stack of three into the 32-fin window gates
Ng3 gatemid2 INJ_EN VSS VSS nmos_slvt L=20n nfin=8 $ stack of three into the 32-fin window gates
Ng4 gateb DIVPH3 VDD VDD pmos_slvt L=20n nfin=4 $ gateb rises off the window, scaled with the stack
Ng5 gateb slave2f VDD VDD pmos_slvt L=20n nfin=4 $ gateb rises off the window, scaled with the stack
Ng6 gateb INJ_EN VDD VDD pmos_slvt L=20n nfin=4 $ gateb rises off the window, scaled with the stack
Ng7 gate gateb VSS VSS nmos_slvt L=20n nfin=8 $ the 24-fin selb opening gate
Ng8 gate gateb VDD VDD pmos_slvt L=20n nfin=8 $ the 24-fin selb opening gate

* timeout, CKN delayed
* clockd rises slowly after CKN rises and falls at once after CKN falls, so it only flags a CKN high
* phase that has outlasted the timeout
Nt1 clockdb CKN VSS VSS nmos_rvt L=350n nfin=4 $ long channel, slow fall sets the timeout, scaled with Nt4
Nt2 clockdb CKN VDD VDD pmos_slvt L=20n nfin=4 $ fast reset when CKN falls
Nt3 clockd clockdb VSS VSS nmos_slvt L=20n nfin=4 $ fast reset when CKN falls, drives the timeout gates
Nt4 clockd clockdb VDD VDD pmos_rvt L=350n nfin=4 $ long channel, slow rise sets the timeout, drives the timeout gates

* select window
* SEL rises on the CKN fall and SELB falls on the CKP rise in state 1000. Unless parked, SEL falls on
* the next CKN rise and SELB rises on the next CKP fall once REFT is high, or SEL falls when the timeout
* runs out and SELB follows it. Each edge that sets the width comes straight from a clock, so the
* window is as wide as the clock path allows. The edge stacks are sized for mux A's select gates,
* 256 fins on each of SEL and SELB.
Nw01 SEL CKN selclose VSS nmos_slvt L=20n nfin=32 $ closing edge into mux A select, stack of three
Nw02 selclose reftd selfoot VSS nmos_slvt L=20n nfin=32 $ closing edge into mux A select, stack of three
Nw03 selclose clockd selfoot VSS nmos_slvt L=20n nfin=8 $ timeout only, a quarter of the closing stack
Nw04 selclose SELB selfoot VSS nmos_slvt L=20n nfin=8 $ holds SEL low
Nw05 SEL gateb selhold VSS nmos_slvt L=20n nfin=4 $ holds SEL low
Nw06 selhold SELB selfoot VSS nmos_slvt L=20n nfin=4 $ holds SEL low
Nw07 selfoot parkb VSS VSS nmos_slvt L=20n nfin=32 $ closing edge into mux A select, stack of three
Nw08 SEL parkb VDD VDD pmos_slvt L=20n nfin=8 $ parks SEL against the mux select load
Nw09 selopen CKN VDD VDD pmos_slvt L=20n nfin=32 $ opening edge into mux A select, stacked pair
Nw10 SEL gateb selopen VDD pmos_slvt L=20n nfin=32 $ opening edge into mux A select, stacked pair
Nw11 SEL SELB selopen VDD pmos_slvt L=20n nfin=8 $ holds SEL high
Nw12 selwait1 SELB VDD VDD pmos_slvt L=20n nfin=4 $ holds SEL high
Nw13 selwait2 reftd selwait1 VDD pmos_slvt L=20n nfin=4 $ holds SEL high
Nw14 SEL clockd selwait2 VDD pmos_slvt L=20n nfin=4 $ holds SEL high

Nw17 SELB park VSS VSS nmos_slvt L=20n nfin=8 $ parks SELB against the mux select load
Nw18 SELB CKP selbopen VSS nmos_slvt L=20n nfin=24 $ opening edge into mux A select, stacked pair
Nw19 selbopen gate VSS VSS nmos_slvt L=20n nfin=24 $ opening edge into mux A select, stacked pair
Nw20 selbopen SEL VSS VSS nmos_slvt L=20n nfin=8 $ holds SELB low
Nw21 SELB reftdb selbwait VSS nmos_slvt L=20n nfin=4 $ holds SELB low
Nw22 selbwait SEL VSS VSS nmos_slvt L=20n nfin=4 $ holds SELB low
Nw23 selbtop park VDD VDD pmos_slvt L=20n nfin=32 $ closing edge into mux A select, stack of three
Nw24 selbclose CKP selbtop VDD pmos_slvt L=20n nfin=32 $ closing edge into mux A select, stack of three
Nw25 SELB reftdb selbclose VDD pmos_slvt L=20n nfin=32 $ closing edge into mux A select, stack of three
Nw26 SELB SEL selbclose VDD pmos_slvt L=20n nfin=8 $ holds SELB high
Nw27 selbhold SEL selbtop VDD pmos_slvt L=20n nfin=4 $ holds SELB high
Nw28 SELB gate selbhold VDD pmos_slvt L=20n nfin=4 $ holds SELB high

* closing delay
* With REFT straight on the closing stacks, a window whose reference came first closed about 13 ps after
* REFT while mux A was still passing the injected edge, and SN had no pull-down in the 4 ps between SEL
* falling and SELB rising. The injected edge then left mux A later the earlier the ring's own edge had
* come (Design failures, Line memory of the injected edge). Three more inverters move that close about
* 10 ps later at tt and leave a window that closes on CKN as it was.
Nw15 reftb REFT VSS VSS nmos_slvt L=20n nfin=4 $ head of the closing delay
Nw16 reftb REFT VDD VDD pmos_slvt L=20n nfin=8 $ head of the closing delay
Nw29 refta reftb VSS VSS nmos_slvt L=20n nfin=2 $ delay
Nw30 refta reftb VDD VDD pmos_slvt L=20n nfin=4 $ delay
Nw31 reftc refta VSS VSS nmos_slvt L=20n nfin=2 $ delay
Nw32 reftc refta VDD VDD pmos_slvt L=20n nfin=4 $ delay
Nw33 reftd reftc VSS VSS nmos_slvt L=20n nfin=8 $ the 32-fin closing nmos
Nw34 reftd reftc VDD VDD pmos_slvt L=20n nfin=8 $ the 32-fin closing nmos
Nw35 reftdb reftd VSS VSS nmos_slvt L=20n nfin=4 $ fast fall into the 32-fin closing pmos
Nw36 reftdb reftd VDD VDD pmos_slvt L=20n nfin=8 $ sets the SELB closing edge after a late REFT

* feedback enable, the window in state 1000 only
Nf1 FBEN SELB VSS VSS nmos_slvt L=20n nfin=1 $ drives pfd and sampler
Nf2 FBEN gateb VSS VSS nmos_slvt L=20n nfin=1 $ drives pfd and sampler
Nf3 fbentop gateb VDD VDD pmos_slvt L=20n nfin=3 $ series pair, drives pfd and sampler
Nf4 FBEN SELB fbentop VDD pmos_slvt L=20n nfin=3 $ series pair, drives pfd and sampler

cw_arm arm VSS {0.15f*wl}
cw_armb armb VSS {0.15f*wl}
cw_armmid armmid VSS {0.15f*wl}
cw_armtop armtop VSS {0.15f*wl}
cw_park park VSS {0.15f*wl}
cw_parkb parkb VSS {0.15f*wl}
cw_parkmid parkmid VSS {0.15f*wl}
cw_parktop parktop VSS {0.15f*wl}
cw_next0 next0 VSS {0.15f*wl}
cw_next0top next0top VSS {0.15f*wl}
cw_next2 next2 VSS {0.15f*wl}
cw_next2mid next2mid VSS {0.15f*wl}
cw_next2top next2top VSS {0.15f*wl}
cw_master0 master0 VSS {0.15f*wl}
cw_master0b master0b VSS {0.15f*wl}
cw_master0f master0f VSS {0.15f*wl}
cw_slave0 slave0 VSS {0.15f*wl}
cw_slave0f slave0f VSS {0.15f*wl}
cw_slave0top slave0top VSS {0.15f*wl}
cw_master1 master1 VSS {0.15f*wl}
cw_master1b master1b VSS {0.15f*wl}
cw_master1f master1f VSS {0.15f*wl}
cw_slave1 slave1 VSS {0.15f*wl}
cw_slave1f slave1f VSS {0.15f*wl}
cw_slave1top slave1top VSS {0.15f*wl}
cw_master2 master2 VSS {0.15f*wl}
cw_master2b master2b VSS {0.15f*wl}
cw_master2f master2f VSS {0.15f*wl}
cw_slave2 slave2 VSS {0.15f*wl}
cw_slave2f slave2f VSS {0.15f*wl}
cw_slave2top slave2top VSS {0.15f*wl}
cw_master3 master3 VSS {0.15f*wl}
cw_master3b master3b VSS {0.15f*wl}
cw_master3f master3f VSS {0.15f*wl}
cw_slave3 slave3 VSS {0.15f*wl}
cw_slave3f slave3f VSS {0.15f*wl}
cw_slave3top slave3top VSS {0.15f*wl}
cw_gateb gateb VSS {0.15f*wl}
cw_gate gate VSS {0.15f*wl}
cw_gatemid1 gatemid1 VSS {0.15f*wl}
cw_gatemid2 gatemid2 VSS {0.15f*wl}
cw_clockdb clockdb VSS {0.15f*wl}
cw_clockd clockd VSS {0.15f*wl}
cw_selclose selclose VSS {0.15f*wl}
cw_selfoot selfoot VSS {0.15f*wl}
cw_selhold selhold VSS {0.15f*wl}
cw_selopen selopen VSS {0.15f*wl}
cw_selwait1 selwait1 VSS {0.15f*wl}
cw_selwait2 selwait2 VSS {0.15f*wl}
cw_reftb reftb VSS {0.15f*wl}
cw_refta refta VSS {0.15f*wl}
cw_reftc reftc VSS {0.15f*wl}
cw_reftd reftd VSS {0.15f*wl}
cw_reftdb reftdb VSS {0.15f*wl}
cw_selbopen selbopen VSS {0.15f*wl}
cw_selbwait selbwait VSS {0.15f*wl}
cw_selbtop selbtop VSS {0.15f*wl}
cw_selbclose selbclose VSS {0.15f*wl}
cw_selbhold selbhold VSS {0.15f*wl}
cw_fbentop fbentop VSS {0.15f*wl}

.ends
