Bagwick two-tone intermodulation, 2.435 and 2.445 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddd=1.8

.include $ROOT/bench/cells.inc
.include $ROOT/bench/macro.inc
.include $ROOT/bench/rf_fixture.inc

* level of each tone, dBm available
.param tone_dbm=-30
.csparam tone_dbm_set={tone_dbm}

* second tone
* The fixture's source-noise resistor sits in series with port 1 through a unity source, so a
* current into it adds a second EMF to port 1's.
isecond 0 source_noise sin(0 {sqrt(8*50*1e-3*pwr(10, tone_dbm/10))/50} 2.445e9)

* tolerances
* The products sit 45 to 70 dB under the tones. Keep reltol at 1e-5, because a tighter one lets the
* error control cut the step under the tran line's 5 ps cap, and that makes a false product.
.option reltol=1e-5 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
save v(port2)
let tone_emf = sqrt(8*50*1e-3*10^(tone_dbm_set/10))
alter @vport1[sin] = [ 0 $&tone_emf 2.435e9 ]
* 120 ns to settle, then 200 ns: whole periods of both tones and both products
* At -25 dBm the products take about 120 ns to settle. The IIP3 fitted over 20 to 220 ns was
* 0.1 dB low at tt and 0.15 dB low at ff_cold. bagwick.records fits the 200 ns after the settle.
* The step is held at 5 ps (82 a period) so that the cap sets nearly every step. Steps chosen by the
* error control follow the 10 MHz beat, and the trapezoidal rule's error then lands on 2f1-f2 and
* 2f2-f1. With a 10 ps cap that false product was 63 dB under the tones at -30 dBm.
tran 5p 320n 0 5p
let emf = 0*time + tone_emf
wrdata two_tone.txt v(port2) emf
.endc
.end
