Bagwick supply current in power-down, clk running at 100 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.98 vddd=1.98
.param pdn_v={vddd} test_en_v=0 pdn_fall=1 pdn_after={vddd} clk_swing={vddd}
.include $ROOT/build/sequencer_cells.spice
.include $ROOT/bench/supply.inc

.control
set num_threads=1
save vsupply#branch vdigital#branch
tran 0.1n 300n 0 0.2n
meas tran analog_a avg vsupply#branch from=100n to=300n
meas tran digital_a avg vdigital#branch from=100n to=300n
let current_ua = -(analog_a + digital_a)*1e6
let analog_ua = -analog_a*1e6
let digital_ua = -digital_a*1e6
print current_ua analog_ua digital_ua
.endc
.end
