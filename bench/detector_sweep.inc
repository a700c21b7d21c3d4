* Detector level sweep in test mode, appended level by level to detector.txt, and the test-mode gain
* Columns: time, vdet - vrep, time, v(port2), time, the tone's EMF amplitude (test_gain.txt: time, v(port2),
* time, EMF).

.csparam vddd_set={vddd}
.param clear_release=30n
* solver as in the chip bench
.option klu reltol=3e-3 abstol=1e-11

.control
set num_threads=1
set xtrtol=7
set appendwrite
save v(port2) v(xmacro.xcore.vdet) v(xmacro.xcore.vrep)

* test mode
* The clear holds both hold nodes at the rest level for the first 30 ns while the tank settles, and the
* output is taken then, as the chip bench's tester levels it.
alter @vtest_en[dc] = $&vddd_set

* test-mode gain, the smallest tone at a fine step
* At 35 ps the transient under-reads the amplifier's gain by up to 0.4 dB (ss_hot, extracted), an error of
* the integration that falls as the step squared, while the reading against the output amplitude moves by
* under 0.03 dB. The gain is taken from the first 30 ns of the smallest tone at 3.1 ps instead.
let gain_emf = sqrt(8*50*1e-3*10^(-35/10))
alter @vport1[sin] = [ 0 $&gain_emf 2.44e9 ]
tran 3.1p 31n 0 3.1p
let tone_emf = 0*time + gain_emf
wrdata test_gain.txt v(port2) tone_emf
destroy $curplot

* six tones, -35 to -20 dBm available, each read 120 ns after the release (the sequencer's SETTLE cycles at 100 MHz)
setplot new
set sweep_plot = $curplot
let available_dbm = -35 + vector(6)*3
let emf = sqrt(8*50*1e-3*10^(available_dbm/10))
let index = 0
while index < 6
  let amplitude = emf[index]
  alter @vport1[sin] = [ 0 $&amplitude 2.44e9 ]
  tran 35p 150n 0 35p
  set tran_plot = $curplot
  let vdiff = v(xmacro.xcore.vdet) - v(xmacro.xcore.vrep)
  let tone_emf = 0*time + {$sweep_plot}.amplitude
  wrdata detector.txt vdiff v(port2) tone_emf
  setplot $sweep_plot
  destroy $tran_plot
  let index = index + 1
end
.endc
