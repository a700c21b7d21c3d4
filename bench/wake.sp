Bagwick wake-up from power-down: settling of the amplifier and detector bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddd=1.8
* pdn falls at 100 ns with test_en already high, as a tester wakes the part for a screen. The clock is
* held and the sequencer co-simulated, since it plays no part in the bias settling and its kit cells
* make a 12 us run take many minutes.
.param pdn_v={vddd} test_en_v={vddd} pdn_fall=100n pdn_after=0 clk_swing=0
.include $ROOT/bench/sequencer_cosim.spice
.include $ROOT/bench/supply.inc

.control
set num_threads=1
save v(rfin) v(xdut.xanalog.xcore.vrep) v(xdut.xanalog.xcore.vdet)
tran 2n 12u 0 10n

* last time each bias is more than 0.5 mV from its final level (0.5 mV of gate bias is about 0.1 dB of gain)
let gate = abs(v(rfin) - v(rfin)[length(time)-1]) gt 0.5m
let replica = abs(v(xdut.xanalog.xcore.vrep) - v(xdut.xanalog.xcore.vrep)[length(time)-1]) gt 0.5m
let settle_us = (vecmax(time*(gate or replica)) - 100n)*1e6
print settle_us
.endc
.end
