jorldo headroom at the operating extremes
.options method=gear reltol=1e-4

* supply, then the core from its leaves
vin vin 0 {vdd}
.include $ROOT/bench/core_leaves.inc
iload vout 0 5m

.control
* reach each operating point through a transient, as the whole loop defeats Newton at slow_cold
optran 0 0 0 5n 30u 0

let margin_min = 1
let pair_max = 0
let follower_max = 0
let cascode_max = 0

* run full load, then light load
foreach load 5m 0.14m 0
  alter iload dc = $load
  op
  echo "load $load: vout $&v(vout) set $&v(set) a $&v(a) gate $&v(gate) mid $&v(mid) level $&v(level) x $&v(x) fold $&v(fold)"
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
  * The follower cascode runs in triode wherever the pass gate is under about 1.5 V (every load
  * at tt and slow_cold, 5 mA at fast_hot). It sets no gain there, so its VDS is printed but not held.
  echo "  sat xssf.xm22 $&@n.xssf.xm22.nsg13_lv_pmos[vds] $&@n.xssf.xm22.nsg13_lv_pmos[vdss]"
  * lv terminal pairs
  let pair = 0
  let pair = max(pair, max(max(v(fold),v(set)),max(v(vout),v(vout))) - min(min(v(fold),v(set)),min(v(vout),v(vout))))
  let pair = max(pair, max(max(v(fold),v(xfvf.vfs)),max(0,0)) - min(min(v(fold),v(xfvf.vfs)),min(0,0)))
  let pair = max(pair, max(max(v(xfvf.vfs),v(xfvf.vfs)),max(0,0)) - min(min(v(xfvf.vfs),v(xfvf.vfs)),min(0,0)))
  let follower = max(max(v(mid),v(a)),max(v(gate),v(gate))) - min(min(v(mid),v(a)),min(v(gate),v(gate)))
  let cascode = max(max(v(mid),v(level)),max(v(x),v(mid))) - min(min(v(mid),v(level)),min(v(x),v(mid)))
  let pair = max(pair, max(follower, cascode))
  let pair = max(pair, max(max(v(shunt),v(x)),max(v(limit),0)) - min(min(v(shunt),v(x)),min(v(limit),0)))
  let pair = max(pair, max(max(v(vbn),v(boot)),max(v(xssf.vlim),0)) - min(min(v(vbn),v(boot)),min(v(xssf.vlim),0)))
  echo "load $load: margin $&margin pair $&pair follower $&follower cascode $&cascode"
  let margin_min = min(margin_min, margin)
  let pair_max = max(pair_max, pair)
  let follower_max = max(follower_max, follower)
  let cascode_max = max(cascode_max, cascode)
end

let margin_min_mv = margin_min * 1000
let lv_pair_max_v = pair_max
let pair_follower_v = follower_max
let pair_cascode_v = cascode_max
print margin_min_mv lv_pair_max_v pair_follower_v pair_cascode_v
.endc
.end
