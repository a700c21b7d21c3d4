* Cascode LNA: inductively degenerated input device, LC load with a capacitive tap

* sizing variables, as chosen by the kriging sweep (make sizing); the sweep overrides them by a later .param
.param lna_w1=280 lna_w2=180 lna_cex=0.1p

.subckt lna rfin ls tank rfout vbias vcas vdda vssa w1={lna_w1} w2={lna_w2} cex={lna_cex}

* input device
* 40 fingers at every width (7 um each at 280 um) keep the gate resistance low. Keep w1 and
* w2 at 80 um or more, because fingers under 2 um were not checked against the kit's bins.
xm1 mid rfin ls vssa sky130_fd_pr__nfet_01v8 l=0.15 w={w1} nf=40
+ ad={20*0.29*w1/40} as={21*0.29*w1/40} pd={40*(w1/40+0.29)} ps={42*(w1/40+0.29)}

* cascode, narrower than M1 to keep its drain capacitance off the tank
xm2 tank vcas mid vssa sky130_fd_pr__nfet_01v8 l=0.15 w={w2} nf=40
+ ad={20*0.29*w2/40} as={21*0.29*w2/40} pd={40*(w2/40+0.29)} ps={42*(w2/40+0.29)}

* input capacitor, gate to source
* Cex adds to Cgs, so it sets the input Q and the real part gm*Ls/(Cgs+Cex) apart from w1.
xcex rfin ls sky130_fd_pr__cap_mim_m3_1 w={sqrt(cex/2e-15)-0.15} l={sqrt(cex/2e-15)-0.15}

* gate bias, 43 kohm (36 kohm at the low resistor corner)
xrgate vbias rfin vssa sky130_fd_pr__res_high_po w=0.35 l=42

* cascode gate bypass, 4 pF (16 ohm at 2.44 GHz)
xccas vcas vssa sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5

* capacitive tap, about 300 ohm at the tank, 150 mV of tank swing at -15 dBm out
* The tank resonates about 5% above 2.44 GHz on the schematic to leave room for the capacitance
* that extraction adds, and this also eases the gain loss at the slow corner.
xc1 tank rfout sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xc2 rfout tap_return sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* C2 and the 0.2 nH board ground form a nearly lossless series resonance near 5 GHz, which
* takes mu below 1 from 3.5 to 6 GHz. 4 ohm of poly damps it for about 0.5 dB of gain.
xrtap tap_return vssa vssa sky130_fd_pr__res_high_po w=188 l=1

* DC path for rfout, which sits between two DC blocks, 53 kohm
xrout rfout vssa vssa sky130_fd_pr__res_high_po w=0.35 l=52

* supply decoupling, 2 x 10 pF
xcdec1 vdda vssa sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcdec2 vdda vssa sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* decoupling damper
* The decoupling resonates with the supply and ground leads near 1 GHz, where M1 still has gain
* and mu went negative, so a further 20 pF in series with 4 ohm damps that resonance.
xcsnub1 vdda snubber sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcsnub2 vdda snubber sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xrsnub snubber vssa vssa sky130_fd_pr__res_high_po w=188 l=1
.ends lna
