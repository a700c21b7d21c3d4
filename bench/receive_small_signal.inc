* S21 and input-referred noise about 2.44 GHz, for the model bench

.control
set num_threads=1
sp lin 3 2.43e9 2.45e9
wrs2p receive.s2p
destroy $curplot
noise v(port2) vport1 lin 3 2.43e9 2.45e9
setplot noise1
wrdata receive_noise.txt inoise_spectrum
destroy noise1 noise2
.endc
