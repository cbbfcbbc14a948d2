jorldo_cal RTL in ngspice through d_cosim

* Logic rail
vlogic vlogic 0 {vlogic}

* 10 MHz clock, 2 ns edges, 100 ohm source
vclk clk_source 0 pulse(0 {vlogic} 50n 2n 2n 48n 100n)
rclk clk_source clk 100

* EN at 1 us, boot held for 2 us in place of the one-shot
ven en_source 0 pwl(0 0 1u 0 1.002u {vlogic})
ren en_source en 100
vboot boot_source 0 pwl(0 0 1u 0 1.002u {vlogic} 3u {vlogic} 3.002u 0)
rboot boot_source boot 100

* Comparator stand-in (test fixture)
* Each level is set 600 ns before the strobe that ends it is sampled, so FSM timing can slip
* by 500 ns either way. Decisions 0 1 1 0 1 give code 18 with swap low and 1 0 1 0 1 give
* code 21 with swap high, so the loaded mean is 20 (19 if the mean were truncated).
vdout dout_source 0 pwl(0 0
+ 6.85u 0 6.852u {vlogic} 9.05u {vlogic} 9.052u 0
+ 10.15u 0 10.152u {vlogic} 12.35u {vlogic} 12.352u 0
+ 13.45u 0 13.452u {vlogic} 14.55u {vlogic} 14.552u 0
+ 15.65u 0 15.652u {vlogic})
rdout dout_source dout 100

* Inputs into the event domain
aclk [clk en boot dout] [clk_d en_d boot_d dout_d] input_bridge
.model input_bridge adc_bridge in_low={vlogic/2} in_high={vlogic/2} rise_delay=100p fall_delay=100p

* FSM in Icarus
acal [clk_d en_d boot_d dout_d] [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d strobe_d cmp_en_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/jorldo_cal.vvp"]

* Outputs back to analog with flop-like edges
aout [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d strobe_d cmp_en_d done_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a swap_a strobe_a cmp_en_a done_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=100p t_fall=100p

* Kit buffers as in jorldo_analog
xbuf_trim4 trim4 trim4_a vlogic 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_a vlogic 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_a vlogic 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_a vlogic 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_a vlogic 0 sg13g2_buf_1
xbuf_swap swap swap_a vlogic 0 sg13g2_buf_1
xbuf_strobe strobe strobe_a vlogic 0 sg13g2_buf_1
xbuf_cmp_en cmp_en cmp_en_a vlogic 0 sg13g2_buf_1
xbuf_done done done_a vlogic 0 sg13g2_buf_1

.csparam half = {vlogic/2}
.options method=gear reltol=1e-4

.control
save v(en) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(strobe) v(cmp_en)
tran 1n 18u

* Reset code while EN is low
let early = time lt 0.9u
let reset_index = length(time) * mean(early) - 1
let reset_code = 16 * (v(trim4)[reset_index] gt half) + 8 * (v(trim3)[reset_index] gt half) + 4 * (v(trim2)[reset_index] gt half) + 2 * (v(trim1)[reset_index] gt half) + (v(trim0)[reset_index] gt half)
echo "reset_code = $&reset_code"

* Final code from the buffered outputs
let last = length(v(done)) - 1
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
echo "code = $&code"

* EN to done
meas tran t_en_s when v(en)=half rise=1
meas tran t_done_s when v(done)=half rise=1
let t_done_us = (t_done_s - t_en_s) * 1e6
echo "t_done_us = $&t_done_us"

* Comparator off after done
let comparator_off = (v(cmp_en)[last] lt half) * (v(strobe)[last] lt half)
echo "comparator_off = $&comparator_off"
.endc
.end
