* Detector level sweep in test mode, appended level by level to detector.txt
* Columns: time, vdet - vrep, time, v(port2), time, the tone's EMF amplitude.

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
* output is taken then, as the chip bench's tester levels it, before the detector loads the tank.
alter @vtest_en[dc] = $&vddd_set

* six tones, -35 to -20 dBm available, each read 120 ns after the release (the sequencer's SETTLE cycles at 100 MHz)
* The step is 12.5 ps rather than the chip bench's 35 ps, at which the extracted core's test-mode output came out
* 0.4 to 0.9 dB low against its S-parameters, an error of the integration that falls as the step squared.
setplot new
set sweep_plot = $curplot
let available_dbm = -35 + vector(6)*3
let emf = sqrt(8*50*1e-3*10^(available_dbm/10))
let index = 0
while index < 6
  let amplitude = emf[index]
  alter @vport1[sin] = [ 0 $&amplitude 2.44e9 ]
  tran 12.5p 150n 0 12.5p
  set tran_plot = $curplot
  let vdiff = v(xmacro.xcore.vdet) - v(xmacro.xcore.vrep)
  let tone_emf = 0*time + {$sweep_plot}.amplitude
  wrdata detector.txt vdiff v(port2) tone_emf
  setplot $sweep_plot
  destroy $tran_plot
  let index = index + 1
end
.endc
