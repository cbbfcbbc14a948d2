jorldo reference mirror on the bias cell
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, EN high, the mirror into the bias cell through a current probe
vin vin 0 {vdd}
vlogic vlogic 0 {vlogic}
ven en 0 {vlogic}
xiref vin mirror_out iref_mirror
.include $ROOT/bench/iref_mirror.inc
vsense mirror_out iref 0
xbias vin 0 vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias

* second mirror with its output held by a source
xheld vin held iref_mirror
vheld held 0 0

.control
* read IREF where the bias cell holds it
op
let iref_v = v(iref)
let iref_ua = i(vsense) * 1e6
let across_v = v(vin) - v(iref)
print iref_v iref_ua across_v

* sweep the held output for the voltage across it at 1 % below 10 uA
dc vheld 0 2 0.005
meas dc held_v when i(vheld)=9.9e-6 cross=last
let compliance_v = v(vin)[0] - held_v
print compliance_v
.endc
.end
