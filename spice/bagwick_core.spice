* bagwick_core: amplifier, bias, detector, reference mux and comparator, as drawn

.subckt bagwick_core rfin rfout ls tank pdn test_en vref_lo vref_hi vref_cm ref_sel strobe det_clear cmp vdda vssa

* amplifier and bias
xlna rfin ls tank rfout vbias vcas vdda vssa lna
xbias vbias vcas pdn vdda vssa bias

* gain screen
xdet tank_det vdet vrep det_clear test_en vdda vssa detector
xref vref_lo vref_hi ref_sel vref vdda vssa refmux
xcmp vdet vrep vref vref_cm strobe test_en cmp vdda vssa comparator

* estimated wire loads
* The tank run to the detector tap is the one RF net that leaves the amplifier, so it gets a series
* resistance as well as its capacitance.
rw_tank tank tank_det 2
cw_tank tank_det vssa 8f
cw_vbias vbias vssa 15f
cw_vcas vcas vssa 15f
cw_vdet vdet vssa 5f
cw_vrep vrep vssa 5f
cw_vref vref vssa 10f
cw_strobe strobe vssa 10f
cw_cmp cmp vssa 5f
.ends bagwick_core
