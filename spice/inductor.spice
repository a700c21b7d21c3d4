* Lumped inductor with its loss as a series resistor set by Q at 2.44 GHz

.subckt inductor a b l=1n q=10
lseries a loss {l}
rloss loss b {2*3.141592653589793*2.44e9*l/q}
.ends inductor
