Bagwick supply current in power-down, clk running at 100 MHz, test_en low and high
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.98 vddd=1.98
.param test_high=0
.param pdn_v={vddd} test_en_v={test_high*vddd} pdn_fall=1 pdn_after={vddd} clk_swing={vddd}
.include $ROOT/build/sequencer_cells.spice
.include $ROOT/bench/supply.inc

.control
set num_threads=1
save vsupply#branch vdigital#branch v(test_en)

* test_en low
tran 0.1n 300n 0 0.2n
meas tran analog_a avg vsupply#branch from=100n to=300n
meas tran digital_a avg vdigital#branch from=100n to=300n
meas tran test_en_v avg v(test_en) from=100n to=300n
let current_low_ua = -(analog_a + digital_a)*1e6
let analog_low_ua = -analog_a*1e6
let digital_low_ua = -digital_a*1e6
print current_low_ua analog_low_ua digital_low_ua test_en_v
set low_plot = $curplot

* test_en high, as a tester leaves it that raises test_en before it lowers pdn
alterparam test_high=1
reset
tran 0.1n 300n 0 0.2n
meas tran analog_a avg vsupply#branch from=100n to=300n
meas tran digital_a avg vdigital#branch from=100n to=300n
meas tran test_en_v avg v(test_en) from=100n to=300n
let current_high_ua = -(analog_a + digital_a)*1e6
let analog_high_ua = -analog_a*1e6
let digital_high_ua = -digital_a*1e6
print current_high_ua analog_high_ua digital_high_ua test_en_v

let current_ua = max({$low_plot}.current_low_ua, current_high_ua)
print current_ua
.endc
.end
