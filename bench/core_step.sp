jorldo core load step from 0.1 to 5 mA
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, bias and mid-scale trim
vin vin 0 {vdd}
vlogic vlogic 0 {vlogic}
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
ven en 0 {vlogic}
vboot boot 0 0
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vref vref_source 0 1.2
rref vref_source vref 10k
xbias vin 0 vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias

* core, kit pass device and 300 pF of MIM
xcore vin 0 vlogic en boot vref vout vout set gate trim4 trim3 trim2 trim1 trim0
+ vbn vbnc vbp vbpc env envb x x jorldo_core
xpass vout gate vin vin sg13_hv_pmos w=4000u l=0.45u ng=200
xcout1 vout 0 cap_cmim w=224u l=224u
xcout2 vout 0 cap_cmim w=224u l=224u
xcout3 vout 0 cap_cmim w=224u l=224u
xcout4 vout 0 cap_cmim w=224u l=224u

* 0.1 mA base, step to 5 mA at 2 us with 20 ns edges
iload vout 0 pwl(0 0.1m 2u 0.1m 2.02u 5m 5u 5m)

.control
* reach the operating point through a 30 us transient, since Newton and stepping fail at slow_cold
optran 0 0 0 5n 30u 0

save v(vout)
tran 1n 5u
meas tran vout_before avg v(vout) from=1.5u to=2u
meas tran vout_low min v(vout) from=2u to=5u
let undershoot_mv = (vout_before - vout_low) * 1000
print undershoot_mv
.endc
.end
