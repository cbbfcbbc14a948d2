jorldo minimum VIN at 1 mA
.options method=gear reltol=1e-4

* VIN falls from the corner supply to 1.3 V at 8 mV/us after 5 us
vin vin 0 pwl(0 {vdd} 5u {vdd} {5u + (vdd - 1.3) / 8e3} 1.3)
vlogic vlogic 0 {vlogic}
ven en 0 {vlogic}
vboot boot 0 0
iref vin iref 10u
xbias vin 0 vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias

* trim at mid-scale
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vref vref 0 1.2

* regulator core as its leaf schematics, without the enable sequencing, so that it runs into dropout
.include $ROOT/build/jorldo_ea.spice
.include $ROOT/build/jorldo_trim_dac.spice
.include $ROOT/build/jorldo_fvf.spice
.include $ROOT/build/jorldo_ssf.spice
xea vin 0 vref vout set vbn vbnc vbp vbpc envb foldp foldn jorldo_ea
xdac vlogic 0 trim4 trim3 trim2 trim1 trim0 vbn vbnc foldp foldn jorldo_trim_dac
xfvf vin 0 vout set a vbn vbp vbpc envb fold jorldo_fvf
xssf vin 0 vlogic en boot a gate vbn vbp env x x shunt limit envb jorldo_ssf
xpass vout gate vin vin sg13_hv_pmos w=4000u l=0.45u ng=200
xcout1 vout 0 cap_cmim w=224u l=224u
xcout2 vout 0 cap_cmim w=224u l=224u
xcout3 vout 0 cap_cmim w=224u l=224u
xcout4 vout 0 cap_cmim w=224u l=224u
rload vout 0 1.2k

.control
* reach the operating point through a transient, as in the headroom bench
optran 0 0 0 5n 30u 0
save v(vout) v(vin)
tran 10n 45u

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
