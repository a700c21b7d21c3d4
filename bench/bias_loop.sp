Bagwick bias loop: response of vbias to a current step, with the amplifier's gate network as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vddd=1.8
.include $ROOT/bench/cells.inc
.include $ROOT/spice/inductor.spice
.include $ROOT/spice/bagwick.spice

* the bias block and the amplifier, wired as in the core with the macro's Ls and Ld, on an ideal ground
xbias vbias vcas pdn vdda 0 bias
xlna rfin ls tank rfout vbias vcas vdda 0 lna
xls ls 0 inductor l={macro_ls + 0.2n} q=10
xld tank vdda inductor l={macro_ld} q=10
rin rfin_ac rfin 50
cin rfin_ac 0 10p
rout rfout 0 50
vsupply vdda 0 {vdd}
vpdn pdn 0 0

* 5 uA into vbias at 2 us, once the loop has settled
istep 0 vbias pwl(0 0 2u 0 2.001u 5u)

.control
set num_threads=1
save v(vbias)
tran 1n 4u 0 2n

* The loop's dominant pole is the 2 pF on vbias. A loop with a healthy phase margin settles to the
* new level without going past it, so the overshoot of the step is the figure.
meas tran before find v(vbias) at=1.99u
meas tran after find v(vbias) at=3.99u
meas tran peak max v(vbias) from=2u to=3.99u
let overshoot_pct = 100*(peak - after)/abs(after - before)
let step_mv = (after - before)*1e3
print overshoot_pct step_mv
.endc
.end
