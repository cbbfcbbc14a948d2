jorldo inner and outer loop gain by double injection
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
* load: iload to 0.01 % with VOUT above 0.5 V, falling to zero at 0 V. An ideal source pulls the
* 300 pF below ground in optran's first steps, before the regulator starts, and the forward-biased
* junctions then turned the solution to NaN (0.1 mA at tt, 0.1 and 5 mA at slow_cold). At the
* operating point tanh(12) leaves the current exact and adds no conductance worth a digit.
bload vout 0 i = {iload}*tanh(v(vout)/0.1)

xdut vin 0 vout fb gate pgate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x xg on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice

* inner break: voltage in series from gate to pgate, current into pgate
vinj_inner pgate gate dc 0 ac 0
iinj_inner 0 pgate dc 0 ac 0

* follower break from x to the shunt gate xg: series voltage and shunt current
vinj_ssf xg x dc 0 ac 0
iinj_ssf 0 xg dc 0 ac 0

* outer break from vout to fb. For the inner run fb is held at the operating
* level of vout by a DC source, for the outer run it follows sense (bench fixture)
vinj_outer sense vout dc 0 ac 0
iinj_outer 0 sense dc 0 ac 0
efollow fb hold_low sense 0 1
ehold hold_low 0 hold 0 0
vhold hold 0 dc 1.2

.control
* reach the operating point through a 12 us transient, since Newton and stepping fail at slow_cold;
* 12 us gave the same margins as 30 us at tt, slow_cold and fast_hot
optran 0 0 0 5n 12u 0

op
let vout_dc_v = v(vout)
print vout_dc_v
alter vhold dc = vout_dc_v
* redo the operating point before each sweep from a 6 us transient, which moved no margin by
* more than 0.3 degree against 12 us at slow_cold with no load
optran 0 0 0 5n 6u 0
alter efollow gain = 0
alter ehold gain = 1

* inner loop, fb held: voltage run, then current run
alter vinj_inner acmag=1
ac dec 40 1k 2g
let va = v(pgate)
let ia = i(vinj_inner)
alter vinj_inner acmag=0
alter iinj_inner acmag=1
ac dec 40 1k 2g
let vb = v(pgate)
let ib = i(vinj_inner)
alter iinj_inner acmag=0

* combine all four quantities (Tian et al., 2001)
let loopgain = -1 / (1 - 1 / (2 * (ac1.ia * vb - ac1.va * ib) + ac1.va + ib))
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugb_inner when gain_db=0 fall=1
meas ac phase_inner find phase_deg when gain_db=0 fall=1
let above = gain_db gt 0
let last = length(above) - 1
let changes = above[1,last] - above[0,last - 1]
let crossings_inner = mean(abs(changes)) * length(changes) - 1
* fold the phase into one turn, since cph can unwrap past +180 degrees
let pm_inner_deg = 180 + phase_inner - 360 * ceil(phase_inner / 360)
let ugb_inner_mhz = ugb_inner / 1e6
print pm_inner_deg ugb_inner_mhz crossings_inner

* follower loop with fb held, so the inner loop through the follower is part of it
alter vinj_ssf acmag=1
ac dec 40 1k 2g
let va = v(xg)
let ia = i(vinj_ssf)
alter vinj_ssf acmag=0
alter iinj_ssf acmag=1
ac dec 40 1k 2g
let vb = v(xg)
let ib = i(vinj_ssf)
alter iinj_ssf acmag=0
let loopgain = -1 / (1 - 1 / (2 * (ac3.ia * vb - ac3.va * ib) + ac3.va + ib))
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugb_ssf when gain_db=0 fall=1
meas ac phase_ssf find phase_deg when gain_db=0 fall=1
let above = gain_db gt 0
let last = length(above) - 1
let changes = above[1,last] - above[0,last - 1]
let crossings_ssf = mean(abs(changes)) * length(changes) - 1
* fold the phase into one turn, since cph can unwrap past +180 degrees
let pm_ssf_deg = 180 + phase_ssf - 360 * ceil(phase_ssf / 360)
let ugb_ssf_mhz = ugb_ssf / 1e6
print pm_ssf_deg ugb_ssf_mhz crossings_ssf

* outer loop, fb joined
alter efollow gain = 1
alter ehold gain = 0
alter vinj_outer acmag=1
ac dec 40 10 2g
let va = v(sense)
let ia = i(vinj_outer)
alter vinj_outer acmag=0
alter iinj_outer acmag=1
ac dec 40 10 2g
let vb = v(sense)
let ib = i(vinj_outer)
let loopgain = -1 / (1 - 1 / (2 * (ac5.ia * vb - ac5.va * ib) + ac5.va + ib))
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugb_outer when gain_db=0 fall=1
meas ac phase_outer find phase_deg when gain_db=0 fall=1
let above = gain_db gt 0
let last = length(above) - 1
let changes = above[1,last] - above[0,last - 1]
let crossings_outer = mean(abs(changes)) * length(changes) - 1
* fold the phase into one turn, since cph can unwrap past +180 degrees
let pm_outer_deg = 180 + phase_outer - 360 * ceil(phase_outer / 360)
let ugb_outer_mhz = ugb_outer / 1e6
print pm_outer_deg ugb_outer_mhz crossings_outer
.endc
.end
