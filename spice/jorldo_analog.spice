* jorldo analog top

.subckt jorldo_analog vin gnd vout fb gate pgate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x xg on

* bias from EN, then the VIN monitor and the enable order
* The bias runs from EN alone, so that the monitor has its tail current while VIN rises. The core's
* clamps follow run, and its shunt cascode follows runl, which lags run on both edges.
xbias vin gnd vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias
xvinok vin gnd vlogic en envb vbn vref on run runb runl jorldo_vinok
xstartup vlogic gnd on boot set jorldo_startup

* regulator core
xcore vin gnd vlogic runl boot vref fb vout set gate trim4_b trim3_b trim2_b trim1_b trim0_b
+ vbn vbnc vbp vbpc run runb x xg jorldo_core

* pass device, 4 mm for gate headroom at slow_cold and 5 mA
xpass vout pass_gate vin vin sg13_hv_pmos w=4000u l=0.45u ng=200

* pass gate line, estimated
* The 200 fingers form a row about 180 um long beside the core, fed at one end by a 2 um Metal2
* strap, 200 um with the route. Strap to substrate (21 fF), strap to the VIN and VOUT straps at
* 0.5 um (32 fF) and the poly heads with their pads (47 fF) give about 100 fF, split over the two
* ends. The strap's 3.5 ohm and the 10 pF gate put a pole near 4.5 GHz.
xwire_pgate pgate gnd cparasitic C=50f
xwire_pgate_line pgate pass_gate Rparasitic R=3.5
xwire_pass_gate pass_gate gnd cparasitic C=50f

* output capacitor, 4 x 75 pF
xcout1 vout gnd cap_cmim w=224u l=224u
xcout2 vout gnd cap_cmim w=224u l=224u
xcout3 vout gnd cap_cmim w=224u l=224u
xcout4 vout gnd cap_cmim w=224u l=224u

* offset comparator behind its swap switches
xswap vlogic gnd vout vref swap_b cmp_p cmp_n cmp_en_b jorldo_swap
xcmp vlogic gnd cmp_p cmp_n strobe_b cmp_en_b dout jorldo_comparator

* buffers on the calibration outputs
xbuf_trim4 trim4_b trim4 vlogic gnd sg13g2_buf_1
xbuf_trim3 trim3_b trim3 vlogic gnd sg13g2_buf_1
xbuf_trim2 trim2_b trim2 vlogic gnd sg13g2_buf_1
xbuf_trim1 trim1_b trim1 vlogic gnd sg13g2_buf_1
xbuf_trim0 trim0_b trim0 vlogic gnd sg13g2_buf_1
xbuf_swap swap_b swap vlogic gnd sg13g2_buf_1
xbuf_strobe strobe_b strobe vlogic gnd sg13g2_buf_1
xbuf_cmp_en cmp_en_b cmp_en vlogic gnd sg13g2_buf_1

* wire loads of the output and sense lines
xwire_vout vout gnd cparasitic C=200f
xwire_fb fb gnd cparasitic C=50f
xwire_vref vref gnd cparasitic C=50f

.ends jorldo_analog
