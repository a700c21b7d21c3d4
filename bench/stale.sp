Bagwick chip bench with the detector's hold node left at its -8 dBm reading
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 vddd=1.8
.include $ROOT/bench/chip.inc

* hold node as a screen at -8 dBm of output left it, from the references' run
.ic v(xdut.xanalog.xcore.vdet)={vdet_stale}

* The tester starts 100 ns late. The precharge spreads to the detector's source, whose gate capacitance
* loads the tank through the tap as it falls back, and the gain drifted 0.1 dB while the tester leveled.
.param wake=100n
.end
