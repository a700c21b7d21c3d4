Bagwick supply power in receive mode, clk running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddd=1.8
.param pdn_v=0 test_en_v=0 pdn_fall=1 pdn_after=0 clk_swing={vddd}
.include $ROOT/build/sequencer_cells.spice
.include $ROOT/bench/supply.inc

.control
set num_threads=1
save vsupply#branch vdigital#branch
tran 0.1n 200n 0 0.2n
meas tran analog_a avg vsupply#branch from=100n to=200n
meas tran digital_a avg vdigital#branch from=100n to=200n
let active_mw = -(analog_a*vdd_set + digital_a*vddd_set)*1e3
print active_mw
.endc
.csparam vdd_set={vdd}
.csparam vddd_set={vddd}
.end
