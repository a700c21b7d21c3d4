* Test board: DC blocks, gate inductor, pads, supply and ground leads

* gate inductor, which the sizing sweep overrides per sample
* The sweep chose 7 nH on the schematic. The extracted core adds about 40 fF on rfin, which moved the
* match to 2.37 GHz at ss_hot, so the part is 6.6 nH.
.param board_lg=6.6n

.subckt board port1 port2 supply rfin rfout vdda vssa

* input: 10 pF 0402 C0G DC block (ESR 0.25 ohm at 2.4 GHz), then Lg with Q 30
cblock1 port1 block1 10p
rblock1 block1 block1_esr 0.25
xlg block1_esr rfin inductor l={board_lg} q=30
cpad_in rfin 0 150f

* output pad and DC block
cpad_out rfout 0 150f
cblock2 rfout block2 10p
rblock2 block2 port2 0.25

* supply lead
lsupply supply supply_lead 1n
rsupply supply_lead vdda 0.5

* RF ground: this 0.2 nH is part of the degeneration, so macro_ls is Ls less 0.2 nH
lground vssa 0 0.2n
.ends board
