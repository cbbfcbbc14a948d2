jorldo wake-up with calibration, whole circuit
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, reference current and reference voltage behind 10 kohm; VIN ramps up over vin_ramp when set
.param vin_ramp = 0
vin vin 0 pwl(0 {vdd * (vin_ramp < 1e-12)} {max(vin_ramp, 1n)} {vdd})
vlogic vlogic 0 {vlogic}
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k

* EN at en_time with 10 ns edges through 1 kohm, and low for en_gap from gap_start when en_gap is set
.param en_time = 1u
.param en_gap = 0
.param gap_start = 10u
* The run ends 30 us after EN, so a rail that never settles reads over the 25 us limit.
.param tstop = 31u
ven en_source en_step pwl(0 0 {en_time} 0 {en_time + 10n} {vlogic})
vgap en_step 0 pulse(0 {-vlogic * (en_gap > 0)} {gap_start} 10n 10n {max(en_gap, 10n)} 1)
ren en_source en 1k

* 10 MHz clock, 2 ns edges, 100 ohm
vclk clk_source 0 pulse(0 {vlogic} 50n 2n 2n 48n 100n)
rclk clk_source clk 100

* 1 mA load at 1.2 V, resistive so that it lets go while the rail is down
rload vout 0 1.2k

* insert a sense-line drop between VOUT and fb, positive when fb sits above VOUT
.param sense_offset = 0
vsense fb vout {sense_offset}

* regulator with its gate loop-break ports joined
xdut vin 0 vout fb gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice

* calibration FSM in Icarus, enabled by on (EN and VIN good)
abridge_in [clk on boot dout] [clk_d en_d boot_d dout_d] input_bridge
.model input_bridge adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=100p fall_delay=100p
acal [clk_d en_d boot_d dout_d] [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d strobe_d cmp_en_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/jorldo_cal.vvp"]
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d strobe_d cmp_en_d done_d]
+ [trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=200p t_fall=200p

.csparam half = {vlogic/2}
.csparam tstop = {tstop}
.csparam en_gap = {en_gap}
.csparam gap_start = {gap_start}

.control
save v(vout) v(en) v(done) v(xdut.trim4_b) v(xdut.trim3_b) v(xdut.trim2_b) v(xdut.trim1_b) v(xdut.trim0_b)
+ v(xdut.set) v(xdut.xcore.a) v(xdut.xcore.mid) v(xdut.xcore.level) v(gate) v(xdut.xcore.fold) v(x) v(boot)
+ v(xdut.xcore.shunt) v(xdut.xcore.limit) v(xdut.xstartup.plate) v(xdut.xstartup.bootb)
+ v(xdut.cmp_p) v(xdut.cmp_n) v(vref) v(xdut.swap_b) v(xdut.xswap.swapb) v(xdut.xswap.refp_b) v(xdut.xswap.refn_b)
+ v(on) v(xdut.run) v(xdut.runl) v(vin) v(strobe)
* cap the step at 20 ns, which gave the figures of a 2 ns cap at every corner in about half the time
tran 2n $&tstop 0 20n

* time EN to ready, the last instant with done low or VOUT outside 1 %
* A rail still not ready at the end reads tstop less EN, which is over the limit.
meas tran t_en when v(en)=half rise=last
let not_ready = (v(done) lt half) + (abs(v(vout) - 1.2) gt 0.012)
let t_ready_us = (vecmax(time * (not_ready gt 0)) - t_en) * 1e6
let end_index = length(time) - 1
let ready_at_end = 1 - (not_ready[end_index] gt 0)

* VIN and VOUT when on first rises
meas tran t_on when v(on)=half rise=1
meas tran vin_on_v find v(vin) at=t_on
meas tran vout_before_on_v max v(vout) from=0 to=t_on

* error over the last 0.5 us
let final_from = tstop - 0.5e-6
meas tran vout_final avg v(vout) from=$&final_from to=$&tstop
let vout_error_mv = abs(vout_final - 1.2) * 1000

* final code from the buffered trim lines
let last = length(time) - 1
let code = 16 * (v(xdut.trim4_b)[last] gt half) + 8 * (v(xdut.trim3_b)[last] gt half) + 4 * (v(xdut.trim2_b)[last] gt half) + 2 * (v(xdut.trim1_b)[last] gt half) + (v(xdut.trim0_b)[last] gt half)

* find the expected code from VOUT before the first two strobes
* The FSM holds code 16, then its second trial code (24 or 8), for a settling interval before
* these strobes. The two levels give the untrimmed error and the local DAC step apart from the
* final code. Skip it when the FSM strobes fewer than twice or the DAC does not move, so that
* a broken search still gives t_ready.
let strobe_high = (v(strobe) gt half) * (time gt t_en)
let strobe_span = vecmax(time * strobe_high) - vecmin(time + (1 - strobe_high))
let strobe_pair = strobe_span gt 5e-7
print strobe_pair
if strobe_pair
  meas tran t_strobe1 when v(strobe)=half rise=1 td=$&t_en
  meas tran t_strobe2 when v(strobe)=half rise=2 td=$&t_en
  let level_from = t_strobe1 - 0.2e-6
  let level_to = t_strobe1 - 1e-8
  meas tran vout_mid_v avg v(vout) from=$&level_from to=$&level_to
  let level_from = t_strobe2 - 0.2e-6
  let level_to = t_strobe2 - 1e-8
  meas tran vout_trial_v avg v(vout) from=$&level_from to=$&level_to
  meas tran trial4 find v(xdut.trim4_b) at=$&level_to
  meas tran trial3 find v(xdut.trim3_b) at=$&level_to
  meas tran trial2 find v(xdut.trim2_b) at=$&level_to
  meas tran trial1 find v(xdut.trim1_b) at=$&level_to
  meas tran trial0 find v(xdut.trim0_b) at=$&level_to
  let trial_code = 16 * (trial4 gt half) + 8 * (trial3 gt half) + 4 * (trial2 gt half) + 2 * (trial1 gt half) + (trial0 gt half)
  let untrimmed_mv = (vout_mid_v - 1.2) * 1000
  print trial_code untrimmed_mv
  let level_step = abs(vout_trial_v - vout_mid_v) * (trial_code ne 16)
  if level_step gt 1e-5
    let step_mv = (vout_trial_v - vout_mid_v) * 1000 / (trial_code - 16)
    let expected_code = 16 - untrimmed_mv / step_mv
    let code_error = abs(code - expected_code)
    print expected_code code_error step_mv
  end
end

* wake-up stress
let vout_peak_v = vecmax(v(vout))
let pair_m1 = vecmax(max(max(v(vout), v(xdut.set)), v(xdut.xcore.fold)) - min(min(v(vout), v(xdut.set)), v(xdut.xcore.fold)))
let follower_span = max(max(v(gate), v(xdut.xcore.a)), v(xdut.xcore.mid)) - min(min(v(gate), v(xdut.xcore.a)), v(xdut.xcore.mid))
let pair_follower = vecmax(follower_span)
let cascode_span = max(max(v(xdut.xcore.mid), v(xdut.xcore.level)), v(x)) - min(min(v(xdut.xcore.mid), v(xdut.xcore.level)), v(x))
let pair_cascode = vecmax(cascode_span)
let shunt_span = max(max(v(xdut.xcore.shunt), v(x)), v(xdut.xcore.limit)) - min(min(v(xdut.xcore.shunt), v(x)), min(v(xdut.xcore.limit), 0))
let pair_shunt = vecmax(shunt_span)
let pair_startup = vecmax(max(max(v(xdut.xstartup.plate), v(xdut.xstartup.bootb)), v(xdut.set)) - min(min(v(xdut.xstartup.plate), v(xdut.xstartup.bootb)), min(v(xdut.set), 0)))
let pair_swap1 = vecmax(max(max(v(xdut.cmp_p), v(xdut.swap_b)), v(vout)) - min(min(v(xdut.cmp_p), v(xdut.swap_b)), v(vout)))
let pair_swap4 = vecmax(max(max(v(xdut.cmp_n), v(xdut.xswap.swapb)), v(vout)) - min(min(v(xdut.cmp_n), v(xdut.xswap.swapb)), v(vout)))
let pair_swap2 = vecmax(max(max(v(xdut.cmp_p), v(xdut.xswap.refp_b)), v(vref)) - min(min(v(xdut.cmp_p), v(xdut.xswap.refp_b)), v(vref)))
let pair_swap3 = vecmax(max(max(v(xdut.cmp_n), v(xdut.xswap.refn_b)), v(vref)) - min(min(v(xdut.cmp_n), v(xdut.xswap.refn_b)), v(vref)))
let pair_swap = max(max(pair_swap1, pair_swap4), max(pair_swap2, pair_swap3))
* shunt and follower stress from the EN gap until on rises again, the falling-edge case
let fall_window = (time ge gap_start) * (time le gap_start + en_gap + 2e-7)
let pair_shunt_fall = vecmax(shunt_span * fall_window)
let pair_follower_fall = vecmax(follower_span * fall_window)
let pair_cascode_fall = vecmax(cascode_span * fall_window)

* times of the largest stresses, for the edge order
let t_vout_peak_us = vecmax(time * (v(vout) ge vout_peak_v - 1e-6)) * 1e6
let t_pair_shunt_us = vecmax(time * (shunt_span ge pair_shunt - 1e-6)) * 1e6
let lv_pair_max_v = max(max(max(pair_m1, max(pair_follower, pair_cascode)), max(pair_shunt, pair_startup)), pair_swap)

print t_ready_us ready_at_end vout_error_mv code vout_peak_v lv_pair_max_v vin_on_v vout_before_on_v t_vout_peak_us t_pair_shunt_us pair_shunt_fall pair_follower_fall pair_cascode_fall pair_m1 pair_follower pair_cascode pair_shunt pair_startup pair_swap1 pair_swap4 pair_swap2 pair_swap3
.endc
.end
