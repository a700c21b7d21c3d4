sequencer kit-cell netlist: power-down current with clk running, then one screen

.param vddd=1.98
.temp 85
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/sequencer_cells.spice

* Supply
vdd vddd 0 {vddd}
vss vssd 0 0

* Tester
* 50 ohm sources with 0.2 ns edges. pdn is held until 260 ns, and the supply
* current is averaged over the 20 clock periods from 50 ns. One screen then
* starts at 302 ns with the votes low 10111 and high 01000 (pass by majority).
vclk clk_source 0 pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
rclk clk_source clk 50
vpdn pdn_source 0 pwl(0 {vddd} 260n {vddd} 260.2n 0)
rpdn pdn_source pdn 50
vrst rst_source 0 {vddd}
rrst rst_source rst_n 50
vtest test_source 0 pwl(0 0 265n 0 265.2n {vddd})
rtest test_source test_en 50
vstart start_source 0 pwl(0 0 302n 0 302.2n {vddd} 322n {vddd} 322.2n 0)
rstart start_source start 50

* Comparator decisions, 3 ns after each strobe
vcmp cmp_source 0 pwl(0 0 449n 0 449.2n {vddd} 469n {vddd} 469.2n 0 489n 0 489.2n {vddd}
+ 559n {vddd} 559.2n 0 579n 0 579.2n {vddd} 599n {vddd} 599.2n 0)
rcmp cmp_source cmp 50

* Device under test
xdut clk rst_n start test_en pdn cmp ref_sel strobe det_clear done pass vddd vssd sequencer

* Loads
cref ref_sel 0 5f
cstrobe strobe 0 5f
cclear det_clear 0 5f
cdone done 0 5f
cpass pass 0 5f

.control
set num_threads=1
save vdd#branch v(xdut.gated_clock) v(strobe) v(ref_sel) v(det_clear) v(done) v(pass) v(vddd)
tran 0.2n 700n
let half = 0.5 * v(vddd)[0]

* Power-down
meas tran supply_avg avg vdd#branch from=50n to=250n
meas tran gated_clock_max max v(xdut.gated_clock) from=50n to=250n
meas tran strobe_max max v(strobe) from=50n to=250n
let current_ua = -supply_avg * 1e6
echo "current_ua = $&current_ua"

* Screen
meas tran clear_before find v(det_clear) at=300n
meas tran clear_running find v(det_clear) at=400n
meas tran first_strobe when v(strobe)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
meas tran pass_end find v(pass) at=690n
meas tran done_end find v(done) at=690n
meas tran active_avg avg vdd#branch from=330n to=640n
let screen_ns = (done_time - 302n) * 1e9
let active_ua = -active_avg * 1e6
echo "screen_ns = $&screen_ns"
echo "active_ua = $&active_ua"
.endc

.end
