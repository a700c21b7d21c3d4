* RF fixture: board, macro in receive mode, supply and two 50 ohm ports

xboard port1 port2 supply rfin rfout vdda vssa board
xmacro rfin rfout vdda vssa pdn test_en vref_lo vref_hi vref_cm ref_sel strobe det_clear cmp bagwick_analog

* supply
vsupply supply 0 {vdd}

* receive mode, sequencer idle
vpdn pdn 0 0
vtest_en test_en 0 0
vref_sel ref_sel 0 0
vstrobe strobe 0 0
* det_clear falls at clear_release, which only the detector sweep brings inside its run
.param clear_release=1
vdet_clear det_clear 0 pwl(0 {vddd} {clear_release} {vddd} {clear_release + 0.2n} 0)

* sequencer input on cmp
ccmp cmp 0 2f

* bench references
vref_cm vref_cm 0 0.5
vref_lo vref_lo 0 0.5
vref_hi vref_hi 0 0.5

* ports, port 1 also carrying the single tone (amplitude set by alter)
vport1 port1_emf 0 dc 0 ac 1 sin(0 0 2.44e9) portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* source noise
* The ports' own 50 ohm is noiseless in .noise, so a separate 50 ohm resistor makes the source
* noise and a unity-gain source puts it in series with port 1. ngspice 45 takes a resistor's
* noise temperature as its instance temp plus tnom (27 C), so temp=-10.15 gives 290 K.
rsource_noise source_noise 0 50 temp=-10.15
esource_noise port1 port1_emf source_noise 0 1
