detector output against tank amplitude, settling after det_clear falls
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 amp=0.15 first_amp=0.15 release=60n test=1 stale=0
.include ../../spice/detector.spice
.include ../../spice/refmux.spice
.include ../../spice/comparator.spice

* supplies, the comparator load on its own source so that idle_ua is the detector's
vdda vdda 0 {vdd}
vdda_cmp vdda_cmp 0 {vdd}
vssa vssa 0 0
vtest test_en 0 {test*vdd}

* tank: 2.44 GHz on top of vdda through 30 ohm, then the core's tank wire
* first_amp applies up to 100 ns before release, amp after it
vtank tank_rf vdda sin(0 1 2.44g)
etank tank_src tank_rf vol='v(tank_rf, vdda) * (time < {release - 100n} ? {first_amp} : {amp}) - v(tank_rf, vdda)'
rtank tank_src tank 30
rwire tank tank_det 2
cwire tank_det 0 8f

* det_clear held from the start and released at 60 ns, with 0.1 ns edges; in the stale case
* it is low until 100 ns before release, so the large first signal charges the hold nodes
vclear det_clear 0 pwl(0 {vdd*(1-stale)} {max(release-100.1n, 1n)} {vdd*(1-stale)}
+ {max(release-100n, 1.1n)} {vdd} {release} {vdd} {release+0.1n} 0)

xdut tank_det vdet vrep det_clear test_en vdda vssa detector

* comparator as the load, strobe held low so that its plates sit on vdet and vrep
vstrobe strobe 0 0
vcm vref_cm 0 0.5
vref vref 0 0.6
xcmp vdet vrep vref vref_cm strobe test_en det_clear cmp vdda_cmp vssa comparator
cwdet vdet 0 5f
cwrep vrep 0 5f

.control
set num_threads=1
save v(vdet) v(vrep) i(vdda)

* idle currents, test_en = 1 and 0, no tank signal
alterparam amp=0
alterparam first_amp=0
reset
tran 50p 200n
meas tran idle avg i(vdda) from=150n to=200n
let idle_ua = -1e6 * idle
echo "idle_ua = $&idle_ua"
alterparam test=0
reset
tran 50p 200n
meas tran off avg i(vdda) from=150n to=200n
let off_ua = -1e6 * off
echo "off_ua = $&off_ua"
alterparam test=1

* amplitude sweep; 0.1416 and 0.1589 are 0.5 dB either side of 150 mV, 0.2360 and 0.2648 of 250 mV
foreach a 0.110 0.1416 0.150 0.1589 0.160 0.2360 0.250 0.2648 0.350
  alterparam amp=$a
  alterparam first_amp=$a
  reset
  tran 5p 250n 0 5p
  let vdiff = v(vdet) - v(vrep)
  meas tran final avg vdiff from=220n to=250n
  meas tran rep avg v(vrep) from=220n to=250n
  let band = abs(vdiff - final)
  meas tran last_out when band=1m cross=last
  let vdiff_mv = 1e3 * final
  let settle_ns = 1e9 * (last_out - 60n)
  echo "amp_mv = $a vdiff_mv = $&vdiff_mv settle_ns = $&settle_ns vrep = $&rep"
end

* a hold node left high: 350 mV until clear, 110 mV after
alterparam amp=0.110
alterparam first_amp=0.350
alterparam release=160n
alterparam stale=1
reset
tran 5p 400n 0 5p
let vdiff = v(vdet) - v(vrep)
meas tran final avg vdiff from=370n to=400n
let band = abs(vdiff - final)
meas tran last_out when band=1m cross=last
meas tran peak_after max vdiff from=160n to=400n
let stale_vdiff_mv = 1e3 * final
let stale_settle_ns = 1e9 * (last_out - 160n)
let stale_overshoot_mv = 1e3 * (peak_after - final)
print stale_vdiff_mv stale_settle_ns stale_overshoot_mv
.endc
.end
