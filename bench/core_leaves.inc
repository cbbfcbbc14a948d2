* jorldo core from its leaf schematics, with bias, mid-scale trim, pass device and output capacitor
* The leaves stand in for the drawn core because device parameters need their names, and the
* extraction adds capacitance only, so the DC operating point is the same.

* controls
vlogic vlogic 0 {vlogic}
ven en 0 {vlogic}
vboot boot 0 0

* bias cell from a 10 uA reference
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
xbias vin 0 vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias

* trim at mid-scale
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vref vref 0 1.2

* core leaves, pass device and output capacitor
.include $ROOT/build/jorldo_ea.spice
.include $ROOT/build/jorldo_trim_dac.spice
.include $ROOT/build/jorldo_fvf.spice
.include $ROOT/build/jorldo_ssf.spice
xea vin 0 vref vout set vbn vbnc vbp vbpc envb foldp foldn jorldo_ea
xdac vlogic 0 trim4 trim3 trim2 trim1 trim0 vbn vbnc foldp foldn jorldo_trim_dac
xfvf vin 0 vout set a vbn vbp vbpc envb fold jorldo_fvf
xssf vin 0 vlogic en boot a gate vbn vbp env x x shunt limit envb mid level jorldo_ssf
xpass vout gate vin vin sg13_hv_pmos w=4000u l=0.45u ng=200
xcout1 vout 0 cap_cmim w=224u l=224u
xcout2 vout 0 cap_cmim w=224u l=224u
xcout3 vout 0 cap_cmim w=224u l=224u
xcout4 vout 0 cap_cmim w=224u l=224u
