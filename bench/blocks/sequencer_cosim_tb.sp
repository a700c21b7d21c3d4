sequencer d_cosim wrapper: five screens at 100 MHz

.param vddd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/sequencer_cosim.spice

* Supply
vdd vddd 0 {vddd}
vss vssd 0 0

* Tester
* 50 ohm sources with 0.2 ns edges
vclk clk_source 0 pulse(0 {vddd} 5n 0.2n 0.2n 4.8n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 40n 0 40.2n {vddd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 62n 0 62.2n {vddd} 82n {vddd} 82.2n 0
+ 562n 0 562.2n {vddd} 582n {vddd} 582.2n 0
+ 1062n 0 1062.2n {vddd} 1082n {vddd} 1082.2n 0
+ 1562n 0 1562.2n {vddd} 1582n {vddd} 1582.2n 0
+ 1712n 0 1712.2n {vddd} 1732n {vddd} 1732.2n 0
+ 2062n 0 2062.2n {vddd} 2082n {vddd} 2082.2n 0)
rstart start_source start 50
vtest test_source 0 pwl(0 {vddd} 2002n {vddd} 2002.2n 0 2052n 0 2052.2n {vddd}
+ 2262n {vddd} 2262.2n 0)
rtest test_source test_en 50
vpdn pdn_source 0 0
rpdn pdn_source pdn 50

* Comparator decisions
* Screens start at 62, 562, 1062, 1562 and 2062 ns. Each sends five strobes
* against the low reference from 143 ns after start, then five against the
* high one from 253 ns. cmp follows a set pattern 3 ns after each strobe,
* the comparator's slowest decision.
*   1  low 11111  high 00000  inside the window, pass
*   2  low 10100  high 00000  below the window, fail
*   3  low 11111  high 11010  above the window, fail
*   4  low 01011  high 10010  inside by majority, pass
*   5  low 11111  high 00000  cut short when test_en falls at 2262 ns
* A second start at 1712 ns falls inside screen 4 and must be ignored.
* test_en also falls at 2002 ns, after screen 4, and must clear done and pass.
vcmp cmp_source 0 pwl(0 0 209n 0 209.2n {vddd} 319n {vddd} 319.2n 0
+ 709n 0 709.2n {vddd} 729n {vddd} 729.2n 0 749n 0 749.2n {vddd} 769n {vddd} 769.2n 0
+ 1209n 0 1209.2n {vddd} 1359n {vddd} 1359.2n 0 1379n 0 1379.2n {vddd} 1399n {vddd} 1399.2n 0
+ 1729n 0 1729.2n {vddd} 1749n {vddd} 1749.2n 0 1769n 0 1769.2n {vddd} 1839n {vddd} 1839.2n 0
+ 1879n 0 1879.2n {vddd} 1899n {vddd} 1899.2n 0
+ 2209n 0 2209.2n {vddd} 2319n {vddd} 2319.2n 0)
rcmp cmp_source cmp 50

* Device under test
xdut clk rst_n start test_en pdn cmp ref_sel strobe det_clear done pass vddd vssd sequencer

* Loads
* About one gate and a short wire on each output
cref ref_sel 0 5f
cstrobe strobe 0 5f
cclear det_clear 0 5f
cdone done 0 5f
cpass pass 0 5f

.control
set num_threads=1
save v(done) v(pass) v(strobe) v(ref_sel) v(det_clear) v(vddd)
tran 0.2n 2550n
let half = 0.5 * v(vddd)[0]

* Screens 1 to 3
meas tran done_good when v(done)=$&half rise=1
meas tran pass_good find v(pass) at=500n
meas tran done_low when v(done)=$&half rise=2
meas tran pass_low find v(pass) at=1000n
meas tran done_high when v(done)=$&half rise=3
meas tran pass_high find v(pass) at=1500n

* Screen 4 and the ignored start
meas tran done_noisy when v(done)=$&half rise=4
meas tran pass_noisy find v(pass) at=1995n
meas tran clear_noisy find v(det_clear) at=1995n

* test_en falling after a screen
meas tran done_after_test_en find v(done) at=2045n
meas tran pass_after_test_en find v(pass) at=2045n

* test_en falling during a screen
meas tran clear_running find v(det_clear) at=2250n
meas tran strobe_abort max v(strobe) from=2300n to=2550n
meas tran ref_sel_abort max v(ref_sel) from=2300n to=2550n
meas tran clear_abort min v(det_clear) from=2300n to=2550n
meas tran done_abort max v(done) from=2300n to=2550n

* Screen length from the rising edge of start
let good_ns = (done_good - 62n) * 1e9
let low_ns = (done_low - 562n) * 1e9
let high_ns = (done_high - 1062n) * 1e9
let noisy_ns = (done_noisy - 1562n) * 1e9
echo "screen_good_ns = $&good_ns"
echo "screen_low_ns = $&low_ns"
echo "screen_high_ns = $&high_ns"
echo "screen_noisy_ns = $&noisy_ns"
.endc

.end
