One-shot pulse width and re-arm
.options method=gear reltol=1e-4

* supplies
Vlogic vlogic 0 {vlogic}

* enable with 10 ns edges through 1 kohm, low for 0.1 us at 6 us
Ven en_source 0 PWL(0 0 0.2u 0 0.21u {vlogic} 6u {vlogic} 6.01u 0 6.1u 0 6.11u {vlogic} 12u {vlogic})
Ren en_source en 1k

* error-amplifier output stand-in, 0.7 V behind 10 kohm
Vset set_source 0 0.7
Rset set_source set 10k

Xdut vlogic 0 en boot set jorldo_startup

* synchroniser input as the load on boot
Xload boot_load boot vlogic 0 sg13g2_buf_1

.control
save v(boot) v(en) v(vlogic) v(xdut.rc)
tran 2n 12u

* set the logic threshold
let half = 0.5*v(vlogic)[0]
let tenth = 0.1*v(vlogic)[0]

* measure both pulses
meas tran rise_first when v(boot)=$&half rise=1
meas tran fall_first when v(boot)=$&half fall=1
meas tran rise_second when v(boot)=$&half rise=2
meas tran fall_second when v(boot)=$&half fall=2
meas tran en_low when v(en)=$&half fall=1
meas tran rc_empty when v(xdut.rc)=$&tenth fall=1

let pulse_us = 1e6*(fall_first - rise_first)
let rearm_pulse_us = 1e6*(fall_second - rise_second)
let discharge_ns = 1e9*(rc_empty - en_low)
echo "pulse_us = $&pulse_us"
echo "rearm_pulse_us = $&rearm_pulse_us"
echo "discharge_ns = $&discharge_ns"
.endc
.end
