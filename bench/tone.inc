* Single-tone sweep of the receive path, written to tone.txt for the cubic fit

.control
set num_threads=1
* single tone at 2.44 GHz, -40 to -15 dBm available in seven steps
* Each run starts from the operating point, settles for ten periods and takes the fundamental
* of v(port2) over the next eight, sampled 64 times a period.
setplot new
set tone_plot = $curplot
let available_dbm = -40 + vector(7)*25/6
let emf = sqrt(8*50*1e-3*10^(available_dbm/10))
let fundamental = 0*emf
setscale emf
let period = 1/2.44e9
let step = period/64
let stop = 18*period
let index = 0
while index < 7
  let amplitude = emf[index]
  alter @vport1[sin] = [ 0 $&amplitude 2.44e9 ]
  tran $&step $&stop 0 $&step
  set tran_plot = $curplot
  linearize v(port2)
  set sample_plot = $curplot
  let window = v(port2)[640, 1151]
  let phase = 2*pi*2.44e9*time[640, 1151]
  let in_phase = 2*mean(window*cos(phase))
  let quadrature = 2*mean(window*sin(phase))
  let peak = sqrt(in_phase^2 + quadrature^2)
  setplot $tone_plot
  let fundamental[index] = {$sample_plot}.peak
  destroy $sample_plot $tran_plot
  let index = index + 1
end
wrdata tone.txt fundamental
.endc
