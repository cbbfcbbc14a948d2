jorldo shutdown, EN low and no load
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, references and the FSM's reset outputs
vin vin 0 {vdd}
vlogic vlogic 0 {vlogic}
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k
ven en 0 0
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vswap swap 0 0
vstrobe strobe 0 0
vcmp cmp_en 0 0

* regulator with its loop-break ports joined, no load
xdut vin 0 vout vout gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice

.control
op
let vout_off_v = v(vout)
let vref_current_ua = abs(i(vref)) * 1e6
let vin_current_ua = abs(i(vin)) * 1e6

* largest terminal pair of every lv device that VOUT, VIN or the pass gate can reach
let pair = 0
let pair = max(pair, max(max(v(xdut.xcore.fold), v(xdut.set)), v(vout)) - min(min(v(xdut.xcore.fold), v(xdut.set)), v(vout)))
let pair = max(pair, max(v(xdut.xcore.fold), 0) - min(v(xdut.xcore.fold), 0))
let pair = max(pair, max(max(v(x), v(xdut.xcore.a)), v(gate)) - min(min(v(x), v(xdut.xcore.a)), v(gate)))
let pair = max(pair, max(max(v(xdut.xcore.shunt), v(x)), max(v(xdut.xcore.limit), 0)) - min(min(v(xdut.xcore.shunt), v(x)), min(v(xdut.xcore.limit), 0)))
let pair = max(pair, max(max(v(xdut.cmp_p), v(xdut.swap_b)), v(vout)) - min(min(v(xdut.cmp_p), v(xdut.swap_b)), v(vout)))
let pair = max(pair, max(max(v(xdut.cmp_p), v(xdut.xswap.refp_b)), v(vref)) - min(min(v(xdut.cmp_p), v(xdut.xswap.refp_b)), v(vref)))
let pair = max(pair, max(max(v(xdut.cmp_n), v(xdut.xswap.refn_b)), v(vref)) - min(min(v(xdut.cmp_n), v(xdut.xswap.refn_b)), v(vref)))
let pair = max(pair, max(max(v(xdut.cmp_n), v(xdut.xswap.voutn_b)), v(vout)) - min(min(v(xdut.cmp_n), v(xdut.xswap.voutn_b)), v(vout)))
let pair = max(pair, max(max(v(xdut.xcmp.xp), v(xdut.xcmp.an)), max(v(xdut.xcmp.tail), 0)) - min(min(v(xdut.xcmp.xp), v(xdut.xcmp.an)), min(v(xdut.xcmp.tail), 0)))
let pair = max(pair, max(max(v(xdut.xcmp.xn), v(xdut.xcmp.ap)), max(v(xdut.xcmp.tail), 0)) - min(min(v(xdut.xcmp.xn), v(xdut.xcmp.ap)), min(v(xdut.xcmp.tail), 0)))
let lv_pair_max_v = pair
print vout_off_v vref_current_ua vin_current_ua lv_pair_max_v
.endc
.end
