jorldo load step and release from a base load
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, references and fixed controls at mid-scale, calibration off
vin vin 0 {vdd}
vlogic vlogic 0 {vlogic}
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k
ven en 0 {vlogic}
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vswap swap 0 0
vstrobe strobe 0 0
vcmp cmp_en 0 0

* base load, step to 5 mA at 2 us with 20 ns edges, back at 6 us
.param base_load = 0.1m
iload vout 0 pwl(0 {base_load} 2u {base_load} 2.02u 5m 6u 5m 6.02u {base_load})

* regulator with its loop-break ports joined
xdut vin 0 vout vout gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice

.control
* reach the operating point through a 12 us transient, since Newton and stepping fail at slow_cold
optran 0 0 0 5n 12u 0

save v(vout) v(gate) v(x) v(xdut.xcore.a) v(xdut.xcore.mid) v(xdut.xcore.level) v(xdut.xcore.shunt) v(xdut.xcore.limit) v(xdut.set) v(xdut.xcore.fold)
tran 1n 10u

* levels before the step and at the end of the high-load interval
meas tran vout_before avg v(vout) from=1.5u to=2u
meas tran vout_low min v(vout) from=2u to=6u
meas tran vout_loaded avg v(vout) from=5.5u to=6u
meas tran vout_high max v(vout) from=6u to=10u
let undershoot_mv = (vout_before - vout_low) * 1000
let overshoot_mv = (vout_high - vout_before) * 1000
let release_peak_v = vout_high

* settling into 2 mV of the loaded level
let outside = (abs(v(vout) - vout_loaded) gt 0.002) * (time ge 2u) * (time le 6u)
let settle_us = (vecmax(time * outside) - 2u) * 1e6

* largest lv pairs over the step and over the release
let step_window = (time ge 2u) * (time lt 6u)
let release_window = time ge 6u
let follower_span = max(max(v(gate), v(xdut.xcore.a)), v(xdut.xcore.mid)) - min(min(v(gate), v(xdut.xcore.a)), v(xdut.xcore.mid))
let cascode_span = max(max(v(xdut.xcore.mid), v(xdut.xcore.level)), v(x)) - min(min(v(xdut.xcore.mid), v(xdut.xcore.level)), v(x))
let shunt_span = max(max(v(xdut.xcore.shunt), v(x)), v(xdut.xcore.limit)) - min(min(v(xdut.xcore.shunt), v(x)), min(v(xdut.xcore.limit), 0))
let m1_span = max(max(v(vout), v(xdut.set)), v(xdut.xcore.fold)) - min(min(v(vout), v(xdut.set)), v(xdut.xcore.fold))
let pair_follower_step_v = vecmax(follower_span * step_window)
let pair_follower_release_v = vecmax(follower_span * release_window)
let pair_cascode_step_v = vecmax(cascode_span * step_window)
let pair_cascode_release_v = vecmax(cascode_span * release_window)
let pair_shunt_step_v = vecmax(shunt_span * step_window)
let pair_shunt_release_v = vecmax(shunt_span * release_window)
let pair_m1_step_v = vecmax(m1_span * step_window)
let pair_m1_release_v = vecmax(m1_span * release_window)
print pair_follower_step_v pair_follower_release_v pair_cascode_step_v pair_cascode_release_v pair_shunt_step_v pair_shunt_release_v pair_m1_step_v pair_m1_release_v

print undershoot_mv settle_us overshoot_mv release_peak_v
.endc
.end
