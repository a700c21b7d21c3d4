* Test-mode gain at the detector sweep's smallest tone and a fine step, written to test_gain.txt
* Columns: time, v(port2), time, the tone's EMF amplitude.

.csparam vddd_set={vddd}
.option klu reltol=3e-3 abstol=1e-11

.control
set num_threads=1
set xtrtol=7
save v(port2)

* test mode, held in clear for the first 30 ns as in the sweep
alter @vtest_en[dc] = $&vddd_set

* At 35 ps the transient under-reads the amplifier's gain by up to 0.46 dB (ss, extracted), an error of
* the integration that falls as the step squared, while the reading against the output amplitude moves by
* under 0.03 dB. The gain is taken from the first 30 ns of the smallest tone at 3.1 ps instead.
let gain_emf = sqrt(8*50*1e-3*10^(-35/10))
alter @vport1[sin] = [ 0 $&gain_emf 2.44e9 ]
tran 3.1p 31n 0 3.1p
let tone_emf = 0*time + gain_emf
wrdata test_gain.txt v(port2) tone_emf
.endc
