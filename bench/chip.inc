* Whole macro on the board with the tester: leveling, one screen, and its verdict.
* Included by chip.sp, stale.sp and wake_chip.sp, after the kit models and cells.

.include $ROOT/bench/cells.inc
.include $ROOT/bench/macro.inc
.include $ROOT/bench/sequencer_cosim.spice
.include $ROOT/bench/refs.inc

* tester settings
* out_dbm is the output level the tester levels to; a negative tester_dbm sets the tester directly
.param out_dbm=-13 tester_dbm=1
.param rf_freq=2.44e9 vref_cm_v=0.5
.csparam out_dbm_set={out_dbm}
.csparam tester_dbm_set={tester_dbm}

* wake-up
* Every tester event after pdn falls (RF, clk, reset, start) comes wake later. pdn starts at
* pdn_start and falls within the first nanosecond, and rst_n starts at rst_start.
.param wake=0 pdn_start=0 rst_start=0 max_step=35p
.csparam max_step_set={max_step}
* done rises 393 ns after wake, and the run stops once pass has been read after it
.csparam stop_set={wake + 398n}
.csparam w5_end={wake + 50n}
.csparam pass_time={wake + 396n}

* macro on the board
xboard port1 port2 supply rfin rfout vdda vssa board
xdut rfin rfout vdda vssa vddd 0 pdn test_en vref_lo vref_hi vref_cm clk rst_n start done pass bagwick

* supplies
vsupply supply 0 {vdd}
vdigital vddd_source 0 {vddd}
rdigital vddd_source vddd 0.5

* output port
rload port2 0 50

* tester RF source, leveled to out_dbm
* Signal generators hold their level with a loop of their own; here the tester measures the mean
* square of the output over ten periods and corrects its amplitude, four times before start. A
* single transient has to do it, since any earlier analysis stops the co-simulated sequencer.
.param emf_fixed={sqrt(8*50*1e-3*pwr(10, tester_dbm/10))}
.param emf_guess={sqrt(8*50*1e-3*pwr(10, (out_dbm-14)/10))}
.param ms_target={1e3*50*1e-3*pwr(10, out_dbm/10)}
.param window=4.0984e-9 ramp=0.5e-9 edge=50p
* The window's edges and the corrections are ramps rather than steps, which the solver can follow.
.func inside(t0) {min(max((time - t0)/edge + 0.5, 0), 1)*min(max((t0 + window - time)/edge + 0.5, 0), 1)}
.func stepped(t0) {min(max((time - t0 - window - edge)/ramp, 0), 1)}
.param w1={wake + 6n} w2={wake + 16n} w3={wake + 26n} w4={wake + 36n} w5={wake + 44n}
bms1 0 ms1 i={inside(w1)*1e3*v(port2)*v(port2)/window}
bms2 0 ms2 i={inside(w2)*1e3*v(port2)*v(port2)/window}
bms3 0 ms3 i={inside(w3)*1e3*v(port2)*v(port2)/window}
bms4 0 ms4 i={inside(w4)*1e3*v(port2)*v(port2)/window}
bms5 0 ms5 i={inside(w5)*1e3*v(port2)*v(port2)/window}
cms1 ms1 0 1
cms2 ms2 0 1
cms3 ms3 0 1
cms4 ms4 0 1
cms5 ms5 0 1
* leaks that give the integrators a DC path, 1e12 s time constants
rms1 ms1 0 1e12
rms2 ms2 0 1e12
rms3 ms3 0 1e12
rms4 ms4 0 1e12
rms5 ms5 0 1e12
bgain1 gain1 0 v={sqrt(ms_target/max(v(ms1), 1e-6))}
bgain2 gain2 0 v={sqrt(ms_target/max(v(ms2), 1e-6))}
bgain3 gain3 0 v={sqrt(ms_target/max(v(ms3), 1e-6))}
bgain4 gain4 0 v={sqrt(ms_target/max(v(ms4), 1e-6))}
bemf emf 0 v={tester_dbm < 0 ? emf_fixed : emf_guess
+ * (1 + stepped(w1)*(v(gain1) - 1)) * (1 + stepped(w2)*(v(gain2) - 1))
+ * (1 + stepped(w3)*(v(gain3) - 1)) * (1 + stepped(w4)*(v(gain4) - 1))}
* The carrier waits for wake behind a PWL gate, whose corner is a breakpoint for the solver.
vcarrier carrier 0 sin(0 1 {rf_freq} {wake})
vrf_on rf_on 0 pwl(0 0 {wake + 1p} 0 {wake + 101p} 1)
btester tester 0 v={v(emf)*v(carrier)*v(rf_on)}
rtester tester port1 50

* tester DC levels, each through 1 kohm
vref_lo_source vref_lo_bench 0 {vref_cm_v + vref_lo_mv*1e-3}
vref_hi_source vref_hi_bench 0 {vref_cm_v + vref_hi_mv*1e-3}
vref_cm_source vref_cm_bench 0 {vref_cm_v}
rref_lo vref_lo_bench vref_lo 1k
rref_hi vref_hi_bench vref_hi 1k
rref_cm vref_cm_bench vref_cm 1k

* tester logic, 50 ohm and 0.2 ns edges
* The screen starts once the leveling is done; clk runs at 100 MHz. start rises on a falling edge of clk, half a
* period ahead of the edge that samples it. Rising with clk, it was taken an edge late in some mismatch samples,
* and done then came 10 ns later.
vclk clk_source 0 pulse(0 {vddd} {wake + 2n} 0.2n 0.2n 4.8n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {rst_start} {wake + 15n} {rst_start} {wake + 15.2n} {vddd})
rrst rst_source rst_n 50
vstart start_source 0 pwl(0 0 {wake + 47n} 0 {wake + 47.2n} {vddd} {wake + 67n} {vddd} {wake + 67.2n} 0)
rstart start_source start 50
vtest test_source 0 {vddd}
rtest test_source test_en 50
vpdn pdn_source 0 pwl(0 {pdn_start} 1n 0)
rpdn pdn_source pdn 50
cdone done 0 2f
cpass pass 0 2f

* solver
* On the extracted core a screen took 2.6 minutes, most of it in Newton iterations rejected at the
* default reltol and in steps that XSPICE's trtol of 1 holds under the maximum step. KLU, reltol=3e-3,
* trtol=7 and a 35 ps step (12 points a period) take it to about a minute and move vdet - vrep by
* 0.35 mV at -14 dBm. The references' edge runs take 12.3 ps instead, since a fixed tester level sees the
* gain, which this step under-reads. With KLU and this reltol some mismatch samples stopped at the first
* step on the digital supply's current, so abstol is 10 pA.
* The wake-up screen, whose step after the wait is set by the solver alone, keeps trtol at 1.
* One mismatch sample at ss_cold ran out of Newton iterations in every gmin step at the default itl1 of 100
* and fell back to a transient op, so the operating point gets 1000.
.option klu reltol=3e-3 abstol=1e-11 itl1=1000

.control
set num_threads=1
if max_step_set < 1n
  set xtrtol=7
end
save v(port2) v(pass) v(done) v(xdut.xanalog.xcore.vdet) v(xdut.xanalog.xcore.vrep)
+ v(xdut.xanalog.xcore.vref) v(vref_cm) v(xdut.strobe) v(ms5) v(emf)
tran 25p $&stop_set 0 $&max_step_set

* output level reached, and the tester level that gave it
meas tran ms_final find v(ms5) at=$&w5_end
meas tran emf_final find v(emf) at=$&w5_end
let level_db = 10*log10(ms_final/1e3/50/1e-3)
let tester_db = 10*log10(emf_final^2/8/50/1e-3)
print level_db tester_db

* detector reading at the first strobe
* Each reading is taken as the strobe starts to rise, while the plates still sit on the hold nodes.
let vdiff = v(xdut.xanalog.xcore.vdet) - v(xdut.xanalog.xcore.vrep)
let vref_diff = v(xdut.xanalog.xcore.vref) - v(vref_cm)
meas tran strobe_time when v(xdut.strobe)=0.2 rise=1
meas tran vdet_v find v(xdut.xanalog.xcore.vdet) at=$&strobe_time
meas tran vdiff_v find vdiff at=$&strobe_time
let vdiff_mv = vdiff_v*1e3
print vdiff_mv vdet_v

* margins at the third strobe of each edge, positive when the part reads above the reference
meas tran low_time when v(xdut.strobe)=0.2 rise=3
meas tran low_part find vdiff at=$&low_time
meas tran low_ref find vref_diff at=$&low_time
meas tran high_time when v(xdut.strobe)=0.2 rise=8
meas tran high_part find vdiff at=$&high_time
meas tran high_ref find vref_diff at=$&high_time
let margin_lo_mv = (low_part - low_ref)*1e3
let margin_hi_mv = (high_part - high_ref)*1e3
print margin_lo_mv margin_hi_mv

* verdict
meas tran done_time when v(done)=0.9 rise=1
meas tran pass_v find v(pass) at=$&pass_time
let pass = pass_v gt 0.9
let expected = (out_dbm_set gt -15) and (out_dbm_set lt -11)
let wrong = abs(pass - expected)
let level_error = abs(level_db - out_dbm_set)
if tester_dbm_set < 0
  let expected = 1
  let wrong = abs(pass - expected)
  print pass wrong
else
  if level_error < 0.05
    print pass wrong
  else
    echo "level missed by more than 0.05 dB: no verdict"
  end
end
.endc
