comparator input-referred offset with mismatch, ten fixed seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8 vth=0.075 level=0.4 vcm=0.5
.csparam half={vdd/2}
.csparam threshold={vth}
.include ../../spice/refmux.spice
.include ../../spice/comparator.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vtest test_en 0 {vdd}
* the sequencer's clear, released before the first strobe
vclear det_clear 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* strobe at 100 MHz from 40 ns
vstrobe strobe_src 0 pulse(0 {vdd} 40n 0.1n 0.1n 9.9n 20n)
rstrobe strobe_src strobe 100
cstrobe strobe 0 10f

* tester references through 1 kohm, vref_lo selected
vlo lo_src 0 {vcm+vth}
rlo lo_src vref_lo 1k
vhi hi_src 0 {vcm+0.3}
rhi hi_src vref_hi 1k
vsel ref_sel 0 0
xmux vref_lo vref_hi ref_sel vref vdda vssa refmux
cvref vref 0 10f
vcm cm_src 0 {vcm}
rcm cm_src vref_cm 1k

* vdet ramps 20 mV per us across the threshold, up from 20 ns to 520 ns and down to 1020 ns
vdet det_src 0 pwl(0 {level+vth-5m} 20n {level+vth-5m} 520n {level+vth+5m} 1020n {level+vth-5m})
rdet det_src vdet 10k
chold_det vdet 0 0.3p
vrep rep_src 0 {level}
rrep rep_src vrep 10k
chold_rep vrep 0 0.3p

xdut vdet vrep vref vref_cm strobe test_en det_clear cmp vdda vssa comparator
xload cmp cmp_load vdda vssa cmp_inv
ccmp cmp 0 5f

.control
set num_threads=1
save v(cmp)
let offsets = vector(10)
let hysteresis = vector(10)
let seed = 1
while seed le 10
  setseed $&seed
  mc_source
  tran 20p 1040n
  * the decision is taken at the last strobe edge before cmp moves
  meas tran t_up when v(cmp)=$&half rise=1 from=60n
  meas tran t_down when v(cmp)=$&half fall=1 from=530n
  let strobe_up = 40n + 20n * floor((t_up - 40n - 0.5n) / 20n)
  let strobe_down = 40n + 20n * floor((t_down - 40n - 0.5n) / 20n)
  * ramp value at that strobe, less half a step (0.2 mV) in the ramp direction
  let up_mv = -5 + 20 * (strobe_up - 20n) / 1u - 0.2
  let down_mv = 5 - 20 * (strobe_down - 520n) / 1u + 0.2
  let offset_mv = (up_mv + down_mv) / 2
  let hysteresis_mv = up_mv - down_mv
  let offsets[seed - 1] = offset_mv
  let hysteresis[seed - 1] = hysteresis_mv
  echo "seed = $&seed offset_mv = $&offset_mv hysteresis_mv = $&hysteresis_mv"
  let seed = seed + 1
end
let offset_mean_mv = mean(offsets)
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2) * 10 / 9)
let hysteresis_max_mv = maximum(abs(hysteresis))
print offset_mean_mv offset_sigma_mv hysteresis_max_mv
.endc
.end
