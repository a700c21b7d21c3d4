detector output spread with mismatch at the low edge, ten fixed seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8 amp=0.15
.include ../../spice/detector.spice
.include ../../spice/refmux.spice
.include ../../spice/comparator.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vtest test_en 0 {vdd}

* tank at 150 mV peak through 30 ohm and the core's tank wire
vtank tank_src vdda sin(0 {amp} 2.44g)
rtank tank_src tank 30
rwire tank tank_det 2
cwire tank_det 0 8f

* det_clear released at 60 ns
vclear det_clear 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)

xdut tank_det vdet vrep det_clear test_en vdda vssa detector

* comparator load with strobe held low
vstrobe strobe 0 0
vcm vref_cm 0 0.5
vref vref 0 0.6
xcmp vdet vrep vref vref_cm strobe test_en det_clear cmp vdda vssa comparator
cwdet vdet 0 5f
cwrep vrep 0 5f

.control
set num_threads=1
save v(vdet) v(vrep)
let readings = vector(10)
let seed = 1
while seed le 10
  setseed $&seed
  mc_source
  tran 5p 200n 0 5p
  let vdiff = v(vdet) - v(vrep)
  meas tran final avg vdiff from=170n to=200n
  let vdiff_mv = 1e3 * final
  let readings[seed - 1] = vdiff_mv
  echo "seed = $&seed vdiff_mv = $&vdiff_mv"
  let seed = seed + 1
end
let vdiff_mean_mv = mean(readings)
let vdiff_sigma_mv = sqrt(mean((readings - vdiff_mean_mv)^2) * 10 / 9)
print vdiff_mean_mv vdiff_sigma_mv
.endc
.end
