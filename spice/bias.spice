* Bias: constant-gm replica loop for the LNA input device, with power-down

* The loop holds the gm of a one-tenth replica of M1 at about 1/Rdegen. The gain then moves with the poly
* resistor's corner alone and not with the supply, threshold or mobility. The replicas keep M1's and M2's
* finger width (w/40) with four fingers, because the kit models two-finger devices of 6 to 8 um wrongly.
* Keep lna_w1 and lna_w2 at 80 um or more to keep the fingers at 2 um or wider.
.param bias_ratio=10

.subckt bias vbias vcas pdn vdda vssa

* supply switch, on when pdn is low
* Length 0.5 um because a 0.15 um switch leaks about 1 uA at ff_hot. 160 um drops 60 mV at 1.1 mA (ff_hot).
xpsw feed pdn vdda vdda sky130_fd_pr__pfet_01v8 l=0.5 w=160 nf=32
+ ad=23.2 as=24.65 pd=169.28 ps=179.86

* cascode gate to vdda, long and narrow since it carries no DC current
xpcas vcas pdn vdda vdda sky130_fd_pr__pfet_01v8 l=0.5 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica loop
* Branch a is a replica of M1 and M2. Branch b is four times wider with Rdegen under it. The amplifier below
* sets vbias for equal currents in the two, which happens when gm(ma) is about 1/Rdegen. The cascode
* replicas take their gate from vcas as M2 does, and ma sees M1's drain voltage at any supply and corner.

* loads, 1.2 kohm each: 0.46 V at tt, which leaves the cascode replicas 0.25 V at ff_hot and 1.62 V
xrloada feed xa vssa sky130_fd_pr__res_high_po w=2 l=6
xrloadb feed xb vssa sky130_fd_pr__res_high_po w=2 l=6

* one tenth of M2 and of M1, 0.38 mA at tt
xmca xa vcas sa vssa sky130_fd_pr__nfet_01v8 l=0.15 w={lna_w2/bias_ratio} nf=4
+ ad={2*0.29*lna_w2/40} as={3*0.29*lna_w2/40} pd={4*(lna_w2/40+0.29)} ps={6*(lna_w2/40+0.29)}
xma sa vbias vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w={lna_w1/bias_ratio} nf=4
+ ad={2*0.29*lna_w1/40} as={3*0.29*lna_w1/40} pd={4*(lna_w1/40+0.29)} ps={6*(lna_w1/40+0.29)}

* four times branch a, for gm(ma) = 1/Rdegen in square law
* Drawn as four units of branch a around it, so each unit has its own outer sources (12 source strips).
xmcb xb vcas sb vssa sky130_fd_pr__nfet_01v8 l=0.15 w={4*lna_w2/bias_ratio} nf=16
+ ad={8*0.29*lna_w2/40} as={12*0.29*lna_w2/40} pd={16*(lna_w2/40+0.29)} ps={24*(lna_w2/40+0.29)}
xmb sb vbias degen vssa sky130_fd_pr__nfet_01v8 l=0.15 w={4*lna_w1/bias_ratio} nf=16
+ ad={8*0.29*lna_w1/40} as={12*0.29*lna_w1/40} pd={16*(lna_w1/40+0.29)} ps={24*(lna_w1/40+0.29)}

* Rdegen, 189 ohm for 51 mS in M1 at tt. At 231 ohm the extracted core fell to 12.4 dB at ss_hot, and
* the screen at -27 dBm, which reads the gain 0.5 dB lower with the detector on the tank, needs 12.9 dB there.
xrdegen degen vssa vssa sky130_fd_pr__res_high_po w=5.73 l=2.05

* level shift
* The followers bring xa and xb down into the PMOS pair's range. Their sinks are resistors rather than
* devices on vbias, so the amplifier already works while the loop current is still small during start-up.
* followers 4/0.5 um for a few mV of offset, sinks 41 kohm for 9 to 18 uA
xsfa feed xa ya vssa sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfb feed xb yb vssa sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsinka ya vssa vssa sky130_fd_pr__res_high_po w=0.35 l=40
xrsinkb yb vssa vssa sky130_fd_pr__res_high_po w=0.35 l=40

* error amplifier
* Its output is vbias, and the 2 pF on vbias is the loop's dominant pole. The pair sits in its own well at
* tail.
* tail 21 kohm, 14 to 33 uA
xrtail feed tail vssa sky130_fd_pr__res_high_po w=0.35 l=20
* pair 32/0.18 um, short enough for its VSG to fit at ss_cold and 1.62 V
xpa mirror ya tail tail sky130_fd_pr__pfet_01v8 l=0.18 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xpb vbias yb tail tail sky130_fd_pr__pfet_01v8 l=0.18 w=32 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
* mirror 4/1 um for offset and output resistance
xna mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb vbias mirror vssa vssa sky130_fd_pr__nfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* With no current in the loop the amplifier sees no error, and the loop could rest at zero current. While
* vbias is below about 0.65 V, xnsense lets kick rise and xninject pulls vbias up from feed. Above it, kick
* falls to ground and xninject is off.
* pull-up 0.42/16 um, under 1.2 uA
xpkick kick pdn vdda vdda sky130_fd_pr__pfet_01v8 l=16 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense 1/0.5 um, releases at 0.60 to 0.68 V
xnsense kick vbias vssa vssa sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* injector 4 um, tens of uA into vbias
xninject feed kick vbias vssa sky130_fd_pr__nfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick clamp for power-down, minimum size
xnkickoff kick pdn vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* vbias bypass and loop compensation, 2 pF
xcbias vbias vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* power-down clamps, minimum size
xnbias vbias pdn vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas vcas pdn vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
