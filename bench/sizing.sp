Bagwick amplifier sizing sample: S-parameters, noise and single-tone sweep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddd=1.8

.include $ROOT/bench/cells.inc
.include $ROOT/bench/macro.inc
.include $ROOT/bench/rf_fixture.inc

* lna_w1, lna_w2, lna_cex, macro_ls and board_lg of this sample
.include sample.inc

.control
set num_threads=1

* S-parameters
sp lin 991 100e6 10e9
wrs2p sizing.s2p

* noise referred to the EMF of port 1
noise v(port2) vport1 lin 9 2.40e9 2.48e9
setplot noise1
wrdata noise.txt inoise_spectrum

.endc

.include $ROOT/bench/tone.inc
.end
