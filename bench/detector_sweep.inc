* One level of the detector sweep in test mode, written to detector.txt
* Columns: time, vdet - vrep, time, v(port2), time, the tone's EMF amplitude.
* The model bench runs the levels side by side, each with its own sweep_level: 0 to 5 for -35 to -20 dBm
* available in 3 dB steps.

.param sweep_level=0 clear_release=30n
.csparam level_set={sweep_level}
.csparam vddd_set={vddd}
* solver as in the chip bench
.option klu reltol=3e-3 abstol=1e-11

.control
set num_threads=1
set xtrtol=7
save v(port2) v(xmacro.xcore.vdet) v(xmacro.xcore.vrep)

* test mode
* The clear holds both hold nodes at the rest level for the first 30 ns while the tank settles, and the
* output is taken then, as the chip bench's tester levels it.
alter @vtest_en[dc] = $&vddd_set

* the tone, read 120 ns after the release (the sequencer's SETTLE cycles at 100 MHz)
let amplitude = sqrt(8*50*1e-3*10^((-35 + 3*level_set)/10))
alter @vport1[sin] = [ 0 $&amplitude 2.44e9 ]
setplot new
set level_plot = $curplot
let tone = const.amplitude
tran 35p 150n 0 35p
let vdiff = v(xmacro.xcore.vdet) - v(xmacro.xcore.vrep)
let tone_emf = 0*time + {$level_plot}.tone
wrdata detector.txt vdiff v(port2) tone_emf
.endc
