Bagwick chip bench: leveled tester, one gain screen at 100 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddd=1.8
.include $ROOT/bench/chip.inc
.end
