jorldo model wake-up, trim step, load step and shutdown
.model reg jorldo_model
vin vin 0 1.8
vlogic vlogic 0 1.2
vref vref 0 1.2
ven en 0 pwl(0 0 1u 0 1.02u 1.2 20.5u 1.2 20.52u 0)
vt4 trim4 0 1.2
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 pwl(0 0 6u 0 6.02u 1.2)
iload vout 0 pwl(0 1m 10u 1m 10.02u 0.1m 12u 0.1m 12.02u 5m 20u 5m 20.02u 0)
nreg vin 0 vout vout vref vlogic en trim4 trim3 trim2 trim1 trim0 reg

.control
pre_osdi ./jorldo.osdi
set num_threads=1
tran 1n 25u
meas tran level_wake find v(vout) at=5.02u
meas tran level_16 find v(vout) at=5.9u
meas tran level_17_1us find v(vout) at=7.02u
meas tran level_17 find v(vout) at=9.9u
meas tran low_5ma min v(vout) from=12u to=13u
meas tran level_5ma find v(vout) at=19.9u
meas tran level_off find v(vout) at=25u
print level_wake level_16 level_17_1us level_17 low_5ma level_5ma level_off
.endc
.end
