jorldo supply rejection at 5 mA
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, references and fixed controls at mid-scale, calibration off
vin vin 0 dc {vdd} ac 1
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
iload vout 0 5m

* regulator with its loop-break ports joined
xdut vin 0 vout vout gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice



.control
* reach the operating point through a 12 us transient, since Newton and stepping fail at slow_cold;
* it gave the rejection of a 30 us one to 0.01 dB at every corner
optran 0 0 0 5n 12u 0
ac dec 20 1 100meg
let rejection_db = -db(v(vout))
meas ac psrr_dc_db find rejection_db at=1
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1m_db find rejection_db at=1meg
.endc
.end
