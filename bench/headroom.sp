jorldo headroom at the operating extremes
.options method=gear reltol=1e-4

* supplies and controls
vin vin 0 {vdd}
vlogic vlogic 0 {vlogic}
ven en 0 {vlogic}
vboot boot 0 0
venv env 0 {vdd}
venvb envb 0 0

* bias stand-in: ideal 5 uA units into diode devices, a bench fixture until the bias cell lands
ibn vin vbn 5u
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1
ibp vbp 0 5u
xbp vbp vbp vin vin sg13_hv_pmos w=4u l=1u ng=1
ibpc vbpc 0 5u
xbpc vbpc vbpc vin vin sg13_hv_pmos w=1u l=1u ng=1

* error amplifier stand-in: high-gain VCVS from vref to set, off with en, a bench fixture
vref vref 0 1.2
eset set 0 vol='v(en) > 0.5 ? max(0, min({vdd}, 0.55 + 300*(v(vref)-v(vout)))) : 0'

* power stage and pass device
xfvf vin 0 vout set a vbn vbp vbpc envb jorldo_fvf
xssf vin 0 vlogic en boot a gate vbn vbp env jorldo_ssf
xpass vout gate vin vin sg13_hv_pmos w=4000u l=0.45u ng=200
iload vout 0 5m

.nodeset v(vout)=1.2 v(set)=0.55 v(a)=0.6 v(gate)=1.0
.control
let margin_min = 1
let pair_max = 0

* run full load, light load, then shutdown
foreach load 5m 0.14m
  alter iload dc = $load
  op
  echo "load $load: vout $&v(vout) set $&v(set) a $&v(a) gate $&v(gate) x $&v(xssf.x) fold $&v(xfvf.fold)"
  * saturation margins
  let margin = 1
  let margin = min(margin, @n.xfvf.xm1.nsg13_lv_pmos[vds] - @n.xfvf.xm1.nsg13_lv_pmos[vdss])
  echo "  sat xfvf.xm1 $&@n.xfvf.xm1.nsg13_lv_pmos[vds] $&@n.xfvf.xm1.nsg13_lv_pmos[vdss]"
  let margin = min(margin, @n.xfvf.xm2.nsg13_lv_nmos[vds] - @n.xfvf.xm2.nsg13_lv_nmos[vdss])
  echo "  sat xfvf.xm2 $&@n.xfvf.xm2.nsg13_lv_nmos[vds] $&@n.xfvf.xm2.nsg13_lv_nmos[vdss]"
  let margin = min(margin, @n.xfvf.xm3.nsg13_hv_nmos[vds] - @n.xfvf.xm3.nsg13_hv_nmos[vdss])
  echo "  sat xfvf.xm3 $&@n.xfvf.xm3.nsg13_hv_nmos[vds] $&@n.xfvf.xm3.nsg13_hv_nmos[vdss]"
  let margin = min(margin, @n.xfvf.xm6.nsg13_hv_pmos[vds] - @n.xfvf.xm6.nsg13_hv_pmos[vdss])
  echo "  sat xfvf.xm6 $&@n.xfvf.xm6.nsg13_hv_pmos[vds] $&@n.xfvf.xm6.nsg13_hv_pmos[vdss]"
  let margin = min(margin, @n.xfvf.xm7.nsg13_hv_pmos[vds] - @n.xfvf.xm7.nsg13_hv_pmos[vdss])
  echo "  sat xfvf.xm7 $&@n.xfvf.xm7.nsg13_hv_pmos[vds] $&@n.xfvf.xm7.nsg13_hv_pmos[vdss]"
  let margin = min(margin, @n.xssf.xm1.nsg13_hv_pmos[vds] - @n.xssf.xm1.nsg13_hv_pmos[vdss])
  echo "  sat xssf.xm1 $&@n.xssf.xm1.nsg13_hv_pmos[vds] $&@n.xssf.xm1.nsg13_hv_pmos[vdss]"
  let margin = min(margin, @n.xssf.xm2.nsg13_lv_pmos[vds] - @n.xssf.xm2.nsg13_lv_pmos[vdss])
  echo "  sat xssf.xm2 $&@n.xssf.xm2.nsg13_lv_pmos[vds] $&@n.xssf.xm2.nsg13_lv_pmos[vdss]"
  let margin = min(margin, @n.xssf.xm3.nsg13_hv_nmos[vds] - @n.xssf.xm3.nsg13_hv_nmos[vdss])
  echo "  sat xssf.xm3 $&@n.xssf.xm3.nsg13_hv_nmos[vds] $&@n.xssf.xm3.nsg13_hv_nmos[vdss]"
  let margin = min(margin, @n.xssf.xm4.nsg13_hv_nmos[vds] - @n.xssf.xm4.nsg13_hv_nmos[vdss])
  echo "  sat xssf.xm4 $&@n.xssf.xm4.nsg13_hv_nmos[vds] $&@n.xssf.xm4.nsg13_hv_nmos[vdss]"
  let margin = min(margin, @n.xssf.xm5.nsg13_lv_nmos[vds] - @n.xssf.xm5.nsg13_lv_nmos[vdss])
  echo "  sat xssf.xm5 $&@n.xssf.xm5.nsg13_lv_nmos[vds] $&@n.xssf.xm5.nsg13_lv_nmos[vdss]"
  * lv terminal pairs
  let pair = 0
  let pair = max(pair, max(max(v(xfvf.fold),v(set)),max(v(vout),v(vout))) - min(min(v(xfvf.fold),v(set)),min(v(vout),v(vout))))
  let pair = max(pair, max(max(v(xfvf.fold),v(xfvf.vfs)),max(0,0)) - min(min(v(xfvf.fold),v(xfvf.vfs)),min(0,0)))
  let pair = max(pair, max(max(v(xfvf.vfs),v(xfvf.vfs)),max(0,0)) - min(min(v(xfvf.vfs),v(xfvf.vfs)),min(0,0)))
  let pair = max(pair, max(max(v(xssf.x),v(a)),max(v(gate),v(gate))) - min(min(v(xssf.x),v(a)),min(v(gate),v(gate))))
  let pair = max(pair, max(max(v(xssf.shunt),v(xssf.x)),max(v(xssf.limit),0)) - min(min(v(xssf.shunt),v(xssf.x)),min(v(xssf.limit),0)))
  let pair = max(pair, max(max(v(en),v(xssf.bootb)),max(v(xssf.vlim),0)) - min(min(v(en),v(xssf.bootb)),min(v(xssf.vlim),0)))
  let pair = max(pair, max(max(v(xssf.vlim),v(boot)),max(v(en),v(vlogic))) - min(min(v(xssf.vlim),v(boot)),min(v(en),v(vlogic))))
  let pair = max(pair, max(max(v(vbn),v(boot)),max(v(xssf.vlim),0)) - min(min(v(vbn),v(boot)),min(v(xssf.vlim),0)))
  let pair = max(pair, max(max(v(xssf.vlim),v(xssf.bootb)),max(v(vbn),v(vlogic))) - min(min(v(xssf.vlim),v(xssf.bootb)),min(v(vbn),v(vlogic))))
  let pair = max(pair, max(max(v(xssf.bootb),v(boot)),max(v(vlogic),v(vlogic))) - min(min(v(xssf.bootb),v(boot)),min(v(vlogic),v(vlogic))))
  let pair = max(pair, max(max(v(xssf.bootb),v(boot)),max(0,0)) - min(min(v(xssf.bootb),v(boot)),min(0,0)))
  let pair = max(pair, max(max(v(xssf.enb),v(en)),max(v(vlogic),v(vlogic))) - min(min(v(xssf.enb),v(en)),min(v(vlogic),v(vlogic))))
  let pair = max(pair, max(max(v(xssf.enb),v(en)),max(0,0)) - min(min(v(xssf.enb),v(en)),min(0,0)))
  echo "load $load: margin $&margin pair $&pair"
  let margin_min = min(margin_min, margin)
  let pair_max = max(pair_max, pair)
end

let vin_level = v(vin)
alter ven dc = 0
alter venv dc = 0
alter venvb dc = vin_level
alter ibn dc = 0
alter ibp dc = 0
alter ibpc dc = 0
alter iload dc = 0
op
echo "shutdown: vout $&v(vout) a $&v(a) gate $&v(gate) x $&v(xssf.x)"
* lv terminal pairs
let pair = 0
let pair = max(pair, max(max(v(xfvf.fold),v(set)),max(v(vout),v(vout))) - min(min(v(xfvf.fold),v(set)),min(v(vout),v(vout))))
let pair = max(pair, max(max(v(xfvf.fold),v(xfvf.vfs)),max(0,0)) - min(min(v(xfvf.fold),v(xfvf.vfs)),min(0,0)))
let pair = max(pair, max(max(v(xfvf.vfs),v(xfvf.vfs)),max(0,0)) - min(min(v(xfvf.vfs),v(xfvf.vfs)),min(0,0)))
let pair = max(pair, max(max(v(xssf.x),v(a)),max(v(gate),v(gate))) - min(min(v(xssf.x),v(a)),min(v(gate),v(gate))))
let pair = max(pair, max(max(v(xssf.shunt),v(xssf.x)),max(v(xssf.limit),0)) - min(min(v(xssf.shunt),v(xssf.x)),min(v(xssf.limit),0)))
let pair = max(pair, max(max(v(en),v(xssf.bootb)),max(v(xssf.vlim),0)) - min(min(v(en),v(xssf.bootb)),min(v(xssf.vlim),0)))
let pair = max(pair, max(max(v(xssf.vlim),v(boot)),max(v(en),v(vlogic))) - min(min(v(xssf.vlim),v(boot)),min(v(en),v(vlogic))))
let pair = max(pair, max(max(v(vbn),v(boot)),max(v(xssf.vlim),0)) - min(min(v(vbn),v(boot)),min(v(xssf.vlim),0)))
let pair = max(pair, max(max(v(xssf.vlim),v(xssf.bootb)),max(v(vbn),v(vlogic))) - min(min(v(xssf.vlim),v(xssf.bootb)),min(v(vbn),v(vlogic))))
let pair = max(pair, max(max(v(xssf.bootb),v(boot)),max(v(vlogic),v(vlogic))) - min(min(v(xssf.bootb),v(boot)),min(v(vlogic),v(vlogic))))
let pair = max(pair, max(max(v(xssf.bootb),v(boot)),max(0,0)) - min(min(v(xssf.bootb),v(boot)),min(0,0)))
let pair = max(pair, max(max(v(xssf.enb),v(en)),max(v(vlogic),v(vlogic))) - min(min(v(xssf.enb),v(en)),min(v(vlogic),v(vlogic))))
let pair = max(pair, max(max(v(xssf.enb),v(en)),max(0,0)) - min(min(v(xssf.enb),v(en)),min(0,0)))
echo "shutdown: pair $&pair"
let pair_max = max(pair_max, pair)

let margin_min_mv = margin_min * 1000
let lv_pair_max_v = pair_max
print margin_min_mv lv_pair_max_v
.endc
.end
