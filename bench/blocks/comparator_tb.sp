comparator decisions 1 mV either side of the threshold, strobed at 100 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vth=0.075 level=0.5 vcm=0.5
.csparam half={vdd/2}
.include ../../spice/refmux.spice
.include ../../spice/comparator.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0
vtest test_en 0 {vdd}
* the sequencer's clear, released before the first strobe
vclear det_clear 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* strobe: 10 ns high, 10 ns low, first edge at 40 ns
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

* detector outputs: vdet steps to +1 or -1 mV around the threshold 15 ns before each strobe
* pattern + - + - - + +
vdet det_src 0 pwl(0 {level+vth+1m} 45n {level+vth+1m} 45.1n {level+vth-1m}
+ 65n {level+vth-1m} 65.1n {level+vth+1m} 85n {level+vth+1m} 85.1n {level+vth-1m}
+ 125n {level+vth-1m} 125.1n {level+vth+1m})
rdet det_src vdet 10k
chold_det vdet 0 0.3p
vrep rep_src 0 {level}
rrep rep_src vrep 10k
chold_rep vrep 0 0.3p

xdut vdet vrep vref vref_cm strobe test_en det_clear cmp vdda vssa comparator

* sequencer input
xload cmp cmp_load vdda vssa cmp_inv
ccmp cmp 0 5f

.control
set num_threads=1
save v(cmp) v(strobe) i(vdda)
let wrong_total = 0
let cases = 0
let delay_max = 0
* vrep levels are the detector's rest level at ss_cold, tt and ff_hot
* detector inputs above vdda/2 - 0.2 V and references above vdda/2 - 0.15 V are outside the
* switches' range and are skipped
foreach common 0.40 0.50
foreach lev 0.33 0.40 0.48
  foreach th 0 0.075 0.157 0.25
    let top_det = $lev + $th
    let top_ref = $common + $th
    if (top_det gt half - 0.2) or (top_ref gt half - 0.15)
      echo "vcm = $common level = $lev vth = $th skipped"
    else
      alterparam vcm=$common
      alterparam level=$lev
      alterparam vth=$th
      reset
      tran 10p 170n
      * cmp 3 ns after each rising strobe edge
      meas tran c1 find v(cmp) at=43.05n
      meas tran c2 find v(cmp) at=63.05n
      meas tran c3 find v(cmp) at=83.05n
      meas tran c4 find v(cmp) at=103.05n
      meas tran c5 find v(cmp) at=123.05n
      meas tran c6 find v(cmp) at=143.05n
      meas tran c7 find v(cmp) at=163.05n
      let wrong = (c1 lt half) + (c2 gt half) + (c3 lt half) + (c4 gt half) + (c5 gt half) + (c6 lt half) + (c7 lt half)
      meas tran t_fall trig v(strobe) val=$&half rise=2 targ v(cmp) val=$&half td=60n fall=1
      meas tran t_rise trig v(strobe) val=$&half rise=6 targ v(cmp) val=$&half td=140n rise=1
      echo "vcm = $common level = $lev vth = $th wrong = $&wrong fall = $&t_fall rise = $&t_rise"
      let wrong_total = wrong_total + wrong
      let cases = cases + 1
      if t_fall gt delay_max
        let delay_max = t_fall
      end
      if t_rise gt delay_max
        let delay_max = t_rise
      end
    end
  end
end
end
let delay_ns = 1e9 * delay_max
meas tran supply avg i(vdda) from=40n to=170n
let supply_ua = -1e6 * supply
print cases wrong_total delay_ns supply_ua
.endc
.end
