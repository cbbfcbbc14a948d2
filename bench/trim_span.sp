jorldo trim span at vout
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies and references, calibration off, 1 mA load
vin vin 0 {vdd}
vlogic vlogic 0 {vlogic}
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k
ven en 0 {vlogic}
* count the code up from 0 to 31, 1 us a code after 3 us at code 0
vt0 trim0 0 pulse(0 {vlogic} 4u 2n 2n 0.998u 2u)
vt1 trim1 0 pulse(0 {vlogic} 5u 2n 2n 1.998u 4u)
vt2 trim2 0 pulse(0 {vlogic} 7u 2n 2n 3.998u 8u)
vt3 trim3 0 pulse(0 {vlogic} 11u 2n 2n 7.998u 16u)
vt4 trim4 0 pulse(0 {vlogic} 19u 2n 2n 15.998u 32u)
vswap swap 0 0
vstrobe strobe 0 0
vcmp cmp_en 0 0
iload vout 0 1m

* regulator with its loop-break ports joined
xdut vin 0 vout vout gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice



.control
* reach the operating point through a 12 us transient, since Newton and stepping fail at slow_cold
optran 0 0 0 5n 12u 0

save v(vout)
* cap the step at 20 ns, which gave the same levels as 2 ns at tt in under half the time
tran 2n 35u 0 20n
setplot const
let level = vector(32)
let code = 0
let ideal_code = 0
let best = 1
setplot tran1

* average the last 0.2 us of each code
while code lt 32
  let t_end = 4u + code * 1u
  let t_start = t_end - 0.2u
  meas tran level_now avg v(vout) from=$&t_start to=$&t_end
  let level[code] = level_now
  let code = code + 1
end

* span each way from mid-scale and the step extremes
let span_up_mv = (level[31] - level[16]) * 1000
let span_down_mv = (level[16] - level[0]) * 1000
let span_mv = min(span_up_mv, span_down_mv)
let steps = (level[1,31] - level[0,30]) * 1000
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)

* code whose level lies nearest 1.2 V
let code = 0
while code lt 32
  if abs(level[code] - 1.2) lt best
    let best = abs(level[code] - 1.2)
    let ideal_code = code
  end
  let code = code + 1
end
print span_mv span_up_mv span_down_mv step_max_mv step_min_mv ideal_code
.endc
.end
