* Whole macro on the board with the tester at rest: the supply benches' fixture.
* The including deck gives the sequencer's netlist and sets pdn_v, test_en_v, the time pdn_fall at which pdn goes to pdn_after, and clk_swing.

.include $ROOT/bench/cells.inc
.include $ROOT/bench/macro.inc

xboard port1 port2 supply rfin rfout vdda vssa board
xdut rfin rfout vdda vssa vddd 0 pdn test_en vref_lo vref_hi vref_cm clk rst_n start done pass bagwick

* supplies
vsupply supply 0 {vdd}
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* 50 ohm at both ports, no signal
rsource port1 0 50
rload port2 0 50

* tester DC levels, each through 1 kohm
vref_source vref_bench 0 0.5
rref_lo vref_bench vref_lo 1k
rref_hi vref_bench vref_hi 1k
rref_cm vref_bench vref_cm 1k

* tester logic, 50 ohm and 0.2 ns edges, clk at 100 MHz with a swing of clk_swing
vclk clk_source 0 pulse(0 {clk_swing} 2n 0.2n 0.2n 4.8n 10n)
rclk clk_source clk 50
vrst rst_source 0 {vddd}
rrst rst_source rst_n 50
vstart start_source 0 0
rstart start_source start 50
vtest test_source 0 {test_en_v}
rtest test_source test_en 50
vpdn pdn_source 0 pwl(0 {pdn_v} {pdn_fall} {pdn_v} {pdn_fall + 1n} {pdn_after})
rpdn pdn_source pdn 50
cdone done 0 2f
cpass pass 0 2f
