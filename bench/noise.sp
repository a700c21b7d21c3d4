Bagwick amplifier noise, 2.3 to 2.6 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddd=1.8

.include $ROOT/bench/cells.inc
.include $ROOT/bench/macro.inc
.include $ROOT/bench/rf_fixture.inc

* input noise referred to the EMF of port 1, in V/sqrt(Hz)
.control
set num_threads=1
noise v(port2) vport1 lin 31 2.30e9 2.60e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
