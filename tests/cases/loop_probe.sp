* Two-pole transconductor loop with the bias bench's probe, for tests/test_loop.py
* T(s) = gm r1 / ((1 + s r1 c1) (1 + s r2 c2)) = 100 / ((1 + s/2pi 795.8 kHz) (1 + s/2pi 50 MHz))

.subckt bagwick_core
* output node, loaded by r1 and c1 in the closed loop
r1 vbias 0 100k
c1 vbias 0 2p

* second pole, buffered
e1 sense 0 vbias 0 1
r2 sense lag 1k
c2 lag 0 3.1831p

* inverting transconductor, 1 mS, driving the probe's far side
g1 vbias_amp 0 lag 0 1m

vprobe vbias vbias_amp dc 0 ac 0
iprobe 0 vbias dc 0 ac 0
.ends bagwick_core

.subckt macro
xcore bagwick_core
.ends macro

xmacro macro

* stands in for the fixture's port 1, which the bench silences
vport1 port 0 dc 0 ac 1
rport port 0 50
