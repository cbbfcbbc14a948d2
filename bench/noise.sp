jorldo output noise at 5 mA and comparator noise estimate
* Keep the KLU solver off, because it breaks .noise.
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, references and fixed controls at mid-scale, calibration off
* The 10 kohm reference resistors are noiseless, so that the figures hold the macro's own noise
* and not that of the host's reference.
vin vin 0 dc {vdd} ac 1
vlogic vlogic 0 {vlogic}
xiref vin iref iref_mirror
.include $ROOT/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k noisy=0
ven en 0 {vlogic}
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vswap swap 0 0
vstrobe strobe 0 0
vcmp cmp_en 0 0
iload vout 0 5m

* regulator with its loop-break ports joined
xdut vin 0 vout vout gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include $ROOT/spice/jorldo_analog.spice

* second comparator behind its own swap switches, enabled, swap low
* Its VOUT side is the noise input. The strobe sits low for the noise analysis and pulses once
* in the transient that times the decision window.
vcin cin 0 dc 1.2 ac 1
vcref cref_source 0 1.2
rcref cref_source cref 10k noisy=0
vcen cen_source 0 {vlogic}
rcen cen_source cen_in 100
xcen cen cen_in vlogic 0 sg13g2_buf_2
vcswap cswap_source 0 0
rcswap cswap_source cswap_in 100
xcswap_buffer cswap cswap_in vlogic 0 sg13g2_buf_2
vcstrobe cstrobe_source 0 pulse(0 {vlogic} 20n 2n 2n 98n 1u)
rcstrobe cstrobe_source cstrobe_in 100
xcstrobe cstrobe cstrobe_in vlogic 0 sg13g2_buf_2
xcswap vlogic 0 cin cref cswap cp cn cen jorldo_swap
xccmp vlogic 0 cp cn cstrobe cen cdout jorldo_comparator
xcload cdout_load cdout vlogic 0 sg13g2_buf_1

.control
* reach the operating point through a 30 us transient, since Newton and stepping fail at slow_cold
optran 0 0 0 5n 30u 0

* time the decision window: strobe rise to xp 0.4 V below the rail, when the latch pair conducts
save v(xccmp.clk) v(xccmp.xp) v(vlogic)
tran 20p 80n
let half = 0.5 * v(vlogic)[0]
let xp_start = v(vlogic)[0] - 0.4
meas tran t_clock when v(xccmp.clk)=$&half rise=1
meas tran t_window when v(xccmp.xp)=$&xp_start fall=1
let window = t_window - t_clock
let cmp_window_ns = window * 1e9
print cmp_window_ns

* clear the save list, which would leave the noise analyses with no data
delete all

* regulator output noise from 10 Hz to 1 MHz, 20 points a decade
noise v(vout) vin dec 20 10 1meg
let noise_uv = onoise_total * 1e6
print noise_uv
setplot previous
* point 80 is 100 kHz
let noise_100k_nv = onoise_spectrum[80] * 1e9
print noise_100k_nv

* stop on a density that is negative or not a number
let bad_bins = length(onoise_spectrum) - mean(onoise_spectrum gt 0) * length(onoise_spectrum)
if bad_bins > 0
  echo "error: $&bad_bins bins of the output noise are negative or not a number"
end

* comparator input noise with the strobe low, 20 points a decade from 1 kHz
* The reset devices hold xp and xn at the rail, so the pair carries its tail current as at the
* start of a decision. They conduct and add their own noise here, which they don't during the
* decision, so the figure is high.
noise v(xccmp.xp, xccmp.xn) vcin dec 20 1k 10g
setplot previous
* point 80 is 10 MHz
let cmp_10meg_nv = inoise_spectrum[80] * 1e9
print cmp_10meg_nv

* stop on a density that is negative or not a number
let bad_bins = length(inoise_spectrum) - mean(inoise_spectrum gt 0) * length(inoise_spectrum)
if bad_bins > 0
  echo "error: $&bad_bins bins of the comparator noise are negative or not a number"
end

* input-referred noise of one decision: the density weighted by the window's sinc squared,
* from 10 kHz, below which the noise moves less than once in a calibration and the swap mean
* removes it as it removes offset
let x = pi * frequency * tran1.window
let weight = (sin(x) / x)^2 * (frequency ge 10k)
let power = inoise_spectrum^2 * weight
let last = length(power) - 1
let area = mean((power[1,last] + power[0,last - 1]) * (frequency[1,last] - frequency[0,last - 1])) * last / 2
let cmp_noise_uv = 1e6 * sqrt(area)
print cmp_noise_uv
.endc
.end
