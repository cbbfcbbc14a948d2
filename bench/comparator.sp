Comparator offset behind the swap switches
* reltol 5e-5: at 1e-4 one mismatch sample stalled with a time step too small as the latch resolved
.options method=gear reltol=5e-5

* supplies
Vlogic vlogic 0 {vlogic}

* VOUT ramps 20 mV in each half, 1 mV a strobe
* A sample whose offset lies outside +-10 mV finds no flip and fails its run
Vvout vout_source 0 PWL(0 1.19 1u 1.19 25u 1.21 25.01u 1.19 49u 1.21)
Rvout vout_source vout 1

* regulator output capacitor, 300 pF
Xcout vout 0 cap_cmim w=447e-6 l=447e-6

* VREF behind 10 kohm
Vvref vref_source 0 1.2
Rvref vref_source vref 10k

* strobe every 1.2 us from 1.1 us, through 100 ohm and a kit buffer
* The FSM strobes once a bit, so the VREF pin has recovered from the last kick
Vstrobe strobe_source 0 PULSE(0 {vlogic} 1.1u 2n 2n 98n 1.2u)
Rstrobe strobe_source strobe_in 100
Xstrobe strobe strobe_in vlogic 0 sg13g2_buf_2

* swap high for the second half
Vswap swap_source 0 PULSE(0 {vlogic} 25u 2n 2n 100u 200u)
Rswap swap_source swap_in 100
Xswap_buffer swap swap_in vlogic 0 sg13g2_buf_2

* enable after 0.2 us so the latch starts cleared
Venable enable_source 0 PWL(0 0 0.2u 0 0.202u {vlogic})
Renable enable_source enable_in 100
Xenable cmp_en enable_in vlogic 0 sg13g2_buf_2

Xswap vlogic 0 vout vref swap outp outn cmp_en jorldo_swap
Xcmp vlogic 0 outp outn strobe cmp_en dout jorldo_comparator

* FSM flop input as the load on dout
Xload dout_load dout vlogic 0 sg13g2_buf_1

.control
save v(vout) v(vref) v(vref_source) v(dout) v(strobe) v(vlogic) v(xcmp.lm) v(xcmp.lp) v(xcmp.xp) v(xcmp.xn) v(xcmp.tail)
+ v(xcmp.ap) v(xcmp.an) v(xcmp.clk)
* Cap the step at 10 ns: uncapped, one mismatch sample at slow_cold on a 1.32 V rail stopped with a time
* step too small at a strobe.
tran 100n 49u 0 10n

* set the logic threshold and the input difference
let half = 0.5*v(vlogic)[0]
let difference = v(vout) - v(vref_source)

* find the first flip in each half
meas tran flip_low when v(dout)=$&half rise=1 from=1u to=25u
meas tran flip_high when v(dout)=$&half fall=1 from=25.05u to=49u

* sample the input against the VREF source just before the strobe that flipped
let strobe_low = 1.1e-6 + 1.2e-6*floor((flip_low - 1.1e-6)/1.2e-6) - 1e-9
let strobe_high = 1.1e-6 + 1.2e-6*floor((flip_high - 1.1e-6)/1.2e-6) - 1e-9
meas tran difference_low find difference at=$&strobe_low
meas tran difference_high find difference at=$&strobe_high

* decision time from the strobe at the comparator pin to dout, the slower of the two flips
meas tran strobe_edge_low when v(strobe)=$&half rise=1 from=$&strobe_low
meas tran strobe_edge_high when v(strobe)=$&half rise=1 from=$&strobe_high
let decision_ns = 1e9*max(flip_low - strobe_edge_low, flip_high - strobe_edge_high)

* kickback on the VREF pin over ten strobes in each half
meas tran vref_max_low max v(vref) from=7u to=19u
meas tran vref_min_low min v(vref) from=7u to=19u
meas tran vref_max_high max v(vref) from=31u to=43u
meas tran vref_min_high min v(vref) from=31u to=43u

* report the midpoint of the flipping step
let offset_mv = 1e3*difference_low - 0.5
let offset_swapped_mv = 1e3*difference_high - 0.5
let offset_mean_mv = 0.5*(offset_mv + offset_swapped_mv)
let kick_low = vref_max_low - vref_min_low
let kick_high = vref_max_high - vref_min_high
let kick_mv = 500*(kick_low + kick_high + abs(kick_low - kick_high))
echo "offset_mv = $&offset_mv"
echo "offset_swapped_mv = $&offset_swapped_mv"
echo "offset_mean_mv = $&offset_mean_mv"
echo "kick_mv = $&kick_mv"
echo "decision_ns = $&decision_ns"

* largest terminal-pair voltage of every lv device of the comparator, drain gate source bulk
* The tail and the preamplifier's switches are hv, so only the pair, the latch and the reset devices count.
let vl = v(vlogic)
let zero = 0*v(vlogic)
let pair_m1 = vecmax(max(max(v(xcmp.xp), v(xcmp.an)), max(v(xcmp.tail), zero)) - min(min(v(xcmp.xp), v(xcmp.an)), min(v(xcmp.tail), zero)))
let pair_m2 = vecmax(max(max(v(xcmp.xn), v(xcmp.ap)), max(v(xcmp.tail), zero)) - min(min(v(xcmp.xn), v(xcmp.ap)), min(v(xcmp.tail), zero)))
let pair_m3 = vecmax(max(max(v(xcmp.lm), v(xcmp.lp)), max(v(xcmp.xp), zero)) - min(min(v(xcmp.lm), v(xcmp.lp)), min(v(xcmp.xp), zero)))
let pair_m4 = vecmax(max(max(v(xcmp.lp), v(xcmp.lm)), max(v(xcmp.xn), zero)) - min(min(v(xcmp.lp), v(xcmp.lm)), min(v(xcmp.xn), zero)))
let pair_m56 = vecmax(max(max(v(xcmp.lm), v(xcmp.lp)), vl) - min(min(v(xcmp.lm), v(xcmp.lp)), vl))
let pair_m7 = vecmax(max(max(v(xcmp.lm), v(xcmp.clk)), vl) - min(min(v(xcmp.lm), v(xcmp.clk)), vl))
let pair_m8 = vecmax(max(max(v(xcmp.lp), v(xcmp.clk)), vl) - min(min(v(xcmp.lp), v(xcmp.clk)), vl))
let pair_m9 = vecmax(max(max(v(xcmp.xp), v(xcmp.clk)), vl) - min(min(v(xcmp.xp), v(xcmp.clk)), vl))
let pair_m10 = vecmax(max(max(v(xcmp.xn), v(xcmp.clk)), vl) - min(min(v(xcmp.xn), v(xcmp.clk)), vl))
let pair_m11 = vecmax(max(max(v(xcmp.lp), v(xcmp.clk)), max(v(xcmp.lm), vl)) - min(min(v(xcmp.lp), v(xcmp.clk)), min(v(xcmp.lm), vl)))
let pair_input = max(pair_m1, pair_m2)
let pair_latch = max(max(pair_m3, pair_m4), pair_m56)
let pair_reset = max(max(max(pair_m7, pair_m8), max(pair_m9, pair_m10)), pair_m11)
let lv_pair_max_v = max(max(pair_input, pair_latch), pair_reset)
echo "pair_input_v = $&pair_input"
echo "pair_latch_v = $&pair_latch"
echo "pair_reset_v = $&pair_reset"
echo "lv_pair_max_v = $&lv_pair_max_v"
.endc
.end
