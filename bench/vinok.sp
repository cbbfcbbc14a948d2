jorldo VIN monitor trips and enable order
.options method=gear reltol=1e-4

* VIN up in 5 us, EN high at 10 us, low from 15 to 17 us, then VIN down to 1.3 V and back over 40 us each
vin vin 0 pwl(0 0 5u {vdd} 17u {vdd} 57u 1.3 97u {vdd})
vlogic vlogic 0 {vlogic}
ven en_source 0 pwl(0 0 10u 0 10.01u {vlogic} 15u {vlogic} 15.01u 0 17u 0 17.01u {vlogic})
ren en_source en 1k
xiref vin iref_feed iref_mirror
viref iref_feed iref 0
.include $ROOT/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k

* bias mirror, monitor, and the core's gate loads on run, runb and runl
xbias vin 0 vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias
xmon vin 0 vlogic en envb vbn vref on run runb runl jorldo_vinok
crun run 0 100f
crunb runb 0 100f
crunl runl 0 200f

.csparam half = {vlogic/2}
.csparam rail = {vlogic}
.control
save v(vin) v(en) v(on) v(run) v(runl) v(vref) i(vin) i(viref)
tran 10n 97u

* delay from EN to on with VIN good
meas tran t_en when v(en)=half rise=1
meas tran t_on when v(on)=half rise=1
let en_to_on_ns = (t_on - t_en) * 1e9

* order of run and runl at the EN edges, positive when runl lags
meas tran t_run_rise when v(run)=v(vin)/2 rise=1 td=9u
meas tran t_runl_rise when v(runl)=half rise=1 td=9u
meas tran t_run_fall when v(run)=v(vin)/2 fall=1 td=14u
meas tran t_runl_fall when v(runl)=half fall=1 td=14u
let skew_rise_ns = (t_runl_rise - t_run_rise) * 1e9
let skew_fall_ns = (t_runl_fall - t_run_fall) * 1e9

* rails reached by runl while on and while off
meas tran runl_high_v avg v(runl) from=12u to=14u
meas tran runl_low_v avg v(runl) from=16u to=16.9u
let runl_swing_mv = max(abs(runl_high_v - rail), abs(runl_low_v)) * 1000

* current with EN low and VIN good
* The reference current comes out of VIN, so it is taken off.
meas tran ivin_off avg i(vin) from=6u to=9u
meas tran iref_off avg i(viref) from=6u to=9u
let off_current_na = (-ivin_off - iref_off) * 1e9

* trips, from the falling and rising VIN ramps
meas tran t_fall when v(on)=half fall=2
meas tran t_rise when v(on)=half rise=3
meas tran fall_trip_v find v(vin) at=t_fall
meas tran rise_trip_v find v(vin) at=t_rise
let hysteresis_mv = (rise_trip_v - fall_trip_v) * 1000
meas tran vref_min min v(vref) from=5u to=97u
meas tran vref_on avg v(vref) from=12u to=14u
let vref_load_mv = (1.2 - vref_on) * 1000
let vref_kick_mv = (1.2 - vref_min) * 1000
print rise_trip_v fall_trip_v hysteresis_mv vref_load_mv vref_kick_mv en_to_on_ns skew_rise_ns skew_fall_ns runl_swing_mv off_current_na
.endc
.end
