jorldo minimum VIN at 1 mA
.options method=gear reltol=1e-4

* VIN falls from the corner supply to 1.15 V at 16 mV/us after 5 us, below the dropout of every corner
vin vin 0 pwl(0 {vdd} 5u {vdd} {5u + (vdd - 1.15) / 16e3} 1.15)

* regulator core as its leaf schematics, without the enable sequencing, so that it runs into dropout
.include $ROOT/bench/core_leaves.inc
rload vout 0 1.2k

.control
* reach the operating point through a transient, as in the headroom bench
optran 0 0 0 5n 30u 0
save v(vout) v(vin)
tran 10n 62u

* VIN where VOUT has fallen 6 mV and 12 mV below its level before the ramp
meas tran vout_start avg v(vout) from=3u to=5u
let drop6 = vout_start - 0.006
let drop12 = vout_start - 0.012
meas tran t_drop6 when v(vout)=$&drop6 fall=1
meas tran t_drop12 when v(vout)=$&drop12 fall=1
meas tran vin_min_6mv_v find v(vin) at=$&t_drop6
meas tran vin_min_1pct_v find v(vin) at=$&t_drop12
print vout_start vin_min_6mv_v vin_min_1pct_v
.endc
.end
