Bagwick chip bench woken from power-down: RF and clk off through the datasheet's wait, then one screen
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddd=1.8
.include $ROOT/bench/chip.inc

* wake-up
* pdn falls at 0 with test_en and rst_n already high, and the tester waits the datasheet's 10 us.
* The step is left long through the wait and shortened by the solver once the RF and clk start.
.param wake=10u pdn_start={vddd} rst_start={vddd} max_step=10n
.end
