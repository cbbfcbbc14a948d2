jorldo quiescent current at no load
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
ven en_source 0 pwl(0 0 0.5u 0 0.51u {vlogic})
ren en_source en 1k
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
save v(vout) i(vin) i(vlogic) i(vref)
tran 5n 12u

* average over the last 2 us, after boot and settling
meas tran ivin avg i(vin) from=10u to=12u
meas tran ilogic avg i(vlogic) from=10u to=12u
meas tran iref_pin avg i(vref) from=10u to=12u
meas tran vout_idle avg v(vout) from=10u to=12u
let iq_ua = -(ivin + ilogic + iref_pin) * 1e6
print iq_ua vout_idle
.endc
.end
