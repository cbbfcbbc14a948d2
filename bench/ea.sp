jorldo error amplifier in unity feedback, loop gain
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

* VOUT held at 1.2 V through 1 ohm, so the amplifier's own loop is the only one left
vout_fixture vout_source 0 1.2
rout_fixture vout_source vout 1

* core with its pass device; the amplifier's output set feeds its inverting input fb
xcore vin 0 vlogic en boot vref fb vout set gate trim4 trim3 trim2 trim1 trim0
+ vbn vbnc vbp vbpc env envb x x jorldo_core
xpass vout gate vin vin sg13_hv_pmos w=4000u l=0.45u ng=200

* break from set to fb: series voltage and shunt current
vinj fb set dc 0 ac 0
iinj 0 fb dc 0 ac 0

.control
* voltage run, then current run
alter vinj acmag=1
ac dec 40 10 2g
let va = v(fb)
let ia = i(vinj)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 2g
let vb = v(fb)
let ib = i(vinj)

* combine all four quantities (Tian et al., 2001)
let loopgain = -1 / (1 - 1 / (2 * (ac1.ia * vb - ac1.va * ib) + ac1.va + ib))
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugb_ea when gain_db=0 fall=1
meas ac phase_ea find phase_deg when gain_db=0 fall=1
let above = gain_db gt 0
let last = length(above) - 1
let changes = above[1,last] - above[0,last - 1]
let crossings_ea = mean(abs(changes)) * length(changes) - 1
* fold the phase into one turn, since cph can unwrap past +180 degrees
let pm_ea_deg = 180 + phase_ea - 360 * ceil(phase_ea / 360)
let ugb_ea_mhz = ugb_ea / 1e6
let gain_ea_db = gain_db[0]
print pm_ea_deg ugb_ea_mhz gain_ea_db crossings_ea
.endc
.end
