reference mux settling after ref_sel changes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vlo=0.575 vhi=0.655
.csparam vhi_pin={vhi}
.csparam vlo_pin={vlo}
.include ../../spice/refmux.spice
.include ../../spice/comparator.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vtest test_en 0 {vdd}
* the sequencer's clear, released before the first strobe
vclear det_clear 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* tester references through 1 kohm
vlo lo_src 0 {vlo}
rlo lo_src vref_lo 1k
vhi hi_src 0 {vhi}
rhi hi_src vref_hi 1k
vcm cm_src 0 0.5
rcm cm_src vref_cm 1k

* ref_sel from the sequencer: high at 20 ns, low at 60 ns
vsel sel_src 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)
rsel sel_src ref_sel 100
csel ref_sel 0 5f

xdut vref_lo vref_hi ref_sel vref vdda vssa refmux

* comparator as the load, with the core's vref wire
cwire vref 0 10f
vstrobe strobe 0 0
vdet vdet 0 0.475
vrep vrep 0 0.4
xcmp vdet vrep vref vref_cm strobe test_en det_clear cmp vdda vssa comparator

.control
set num_threads=1
save v(vref)
tran 5p 100n
* settled means within 0.1 mV of the selected pin for good
let band_hi = abs(v(vref) - vhi_pin)
let band_lo = abs(v(vref) - vlo_pin)
meas tran up when band_hi=0.1m cross=last from=20n to=59n
meas tran down when band_lo=0.1m cross=last from=60n to=99n
let rise_ns = 1e9 * (up - 20n)
let fall_ns = 1e9 * (down - 60n)
meas tran at_hi find v(vref) at=40n
meas tran at_lo find v(vref) at=80n
let error_hi_mv = 1e3 * (at_hi - vhi_pin)
let error_lo_mv = 1e3 * (at_lo - vlo_pin)
print rise_ns fall_ns error_hi_mv error_lo_mv
.endc
.end
