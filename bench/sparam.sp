Bagwick amplifier S-parameters, 0.1 to 10 GHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddd=1.8

.include $ROOT/bench/cells.inc
.include $ROOT/bench/macro.inc
.include $ROOT/bench/rf_fixture.inc

.control
set num_threads=1
sp lin 991 100e6 10e9
wrs2p sparam.s2p
.endc
.end
