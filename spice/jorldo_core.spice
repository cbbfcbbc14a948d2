* jorldo core

.subckt jorldo_core vin gnd vlogic en boot vref fb vout set gate trim4 trim3 trim2 trim1 trim0
+ vbn vbnc vbp vbpc env envb x xg

* error amplifier and its trim
xea vin gnd vref fb set vbn vbnc vbp vbpc envb foldp foldn jorldo_ea
xdac vlogic gnd trim4 trim3 trim2 trim1 trim0 vbn vbnc foldp foldn jorldo_trim_dac

* flipped voltage follower and gate driver
* fold, shunt and limit are probe points of the wake-up and shutdown benches
xfvf vin gnd vout set a vbn vbp vbpc envb fold jorldo_fvf
xssf vin gnd vlogic en boot a gate vbn vbp env x xg shunt limit envb jorldo_ssf

.ends jorldo_core
