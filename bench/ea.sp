jorldo error amplifier with trim DAC and bias, open loop

* supplies, each through a small source resistance
vsupply vin_src 0 {vdd}
rsupply vin_src vin 1
vlogic_src vlogic_src 0 {vlogic}
rlogic vlogic_src vlogic 1

* reference current from its own supply, so that iq excludes it
viref_src iref_src 0 {vdd}
iref iref_src iref 10u

* enable rises at 2 us with a 20 ns edge
ven en_src 0 dc {vlogic} pwl(0 0 2u 0 2.02u {vlogic})
ren en_src en 1k

* VREF and the feedback input
vref vref_src 0 dc 1.2 ac 1
rref vref_src inp 10k
vfb fb_src 0 dc 1.2
rfb fb_src inn 10k

* trim bits at vlogic level through 100 ohm, code 16, 10 ns edge on trim4
vt4 t4_src 0 dc {vlogic} pwl(0 0 1u 0 1.01u {vlogic})
vt3 t3_src 0 dc 0
vt2 t2_src 0 dc 0
vt1 t1_src 0 dc 0
vt0 t0_src 0 dc 0
rt4 t4_src trim4 100
rt3 t3_src trim3 100
rt2 t2_src trim2 100
rt1 t1_src trim1 100
rt0 t0_src trim0 100

* cells under test
xbias vin 0 vlogic iref en vbn vbnc vbp vbpc env envb jorldo_bias
xea vin 0 inp inn out vbn vbnc vbp vbpc envb foldp foldn jorldo_ea
xdac vlogic 0 trim4 trim3 trim2 trim1 trim0 vbn vbnc foldp foldn jorldo_trim_dac

* next-stage load: FVF control device stand-in, source on a 1.2 V VOUT fixture
vout_fixture vout_fx 0 dc 1.2
xload drain_fx out vout_fx vout_fx sg13_lv_pmos w=10u l=0.5u ng=1 m=1
vdrain_fixture drain_fx 0 dc 0.4

.options method=gear reltol=1e-4

.control
set units=degrees
let target = 0.65

* measure quiescent current from a transient start
echo "starting from shutdown"
save i(vsupply) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vlogic)
tran 20n 30u
meas tran supply_off avg i(vsupply) from=1.5u to=1.9u
meas tran supply_on avg i(vsupply) from=25u to=30u
let iq_ua = -supply_on * 1e6
let iq_off_ua = -supply_off * 1e6
echo "iq_ua = $&iq_ua"
echo "iq_off_ua = $&iq_off_ua"

* record bias lines at the operating point
op
set mainplot = $curplot
let vbn_v = v(vbn)
let vbnc_v = v(vbnc)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vlevel = v(vlogic)
echo "vbn_v = $&vbn_v"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"

* sweep every code, coarse then fine around the crossing
* Keep the fine step at 20 uV or less, because a gain near 2000 moves out by 40 mV a step.
echo "sweeping 32 trim codes"
save v(out)
let offset = vector(32)
let slope = vector(32)
let k = 0
while k < 32
  let l4 = vlevel * floor(k / 16)
  let l3 = vlevel * (floor(k / 8) - 2 * floor(k / 16))
  let l2 = vlevel * (floor(k / 4) - 2 * floor(k / 8))
  let l1 = vlevel * (floor(k / 2) - 2 * floor(k / 4))
  let l0 = vlevel * (k - 2 * floor(k / 2))
  alter vt4 dc = $&l4
  alter vt3 dc = $&l3
  alter vt2 dc = $&l2
  alter vt1 dc = $&l1
  alter vt0 dc = $&l0
  dc vfb 1.12 1.28 2e-3
  set coarseplot = $curplot
  meas dc inn_coarse when v(out)=$&target
  let lo = inn_coarse - 1.2e-3
  let hi = inn_coarse + 1.2e-3
  dc vfb $&lo $&hi 20e-6
  set fineplot = $curplot
  meas dc inn_fine when v(out)=$&target
  let gain_curve = -deriv(v(out))
  meas dc gain_code find gain_curve when v(out)=$&target
  setplot $mainplot
  let offset[k] = {$fineplot}.inn_fine - 1.2
  let slope[k] = {$fineplot}.gain_code
  destroy $coarseplot $fineplot
  let k = k + 1
end

* report steps and spans at VOUT
let steps = offset[1,31] - offset[0,30]
let step_min_mv = 1e3 * vecmin(steps)
let step_max_mv = 1e3 * vecmax(steps)
let span_up_mv = 1e3 * (offset[31] - offset[16])
let span_down_mv = 1e3 * (offset[16] - offset[0])
let offset_mv = 1e3 * offset[16]
let step_msb_mv = 1e3 * (offset[16] - offset[15])
let gain_db = db(slope[16])
let gain_min_db = db(vecmin(slope))
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "span_up_mv = $&span_up_mv"
echo "span_down_mv = $&span_down_mv"
echo "offset_mv = $&offset_mv"
echo "step_msb_mv = $&step_msb_mv"
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"

* gain across the output range at code 16
echo "gain at the ends of the output range"
alter vt4 dc = $&vlevel
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
let lo = offset[16] + 1.2 - 1.5e-3
let hi = offset[16] + 1.2 + 1.5e-3
dc vfb $&lo $&hi 10e-6
set rangeplot = $curplot
let gain_curve = -deriv(v(out))
meas dc gain_045 find gain_curve when v(out)=0.45
meas dc gain_090 find gain_curve when v(out)=0.9
let gain_045_db = db(gain_045)
let gain_090_db = db(gain_090)
echo "gain_045_db = $&gain_045_db"
echo "gain_090_db = $&gain_090_db"
setplot $mainplot
destroy $rangeplot

* open-loop response at code 16, inn trimmed onto the target
echo "open-loop AC at code 16"
save v(out) v(inp)
let fb_level = offset[16] + 1.2
let slope_mid = slope[16]
alter vfb dc = $&fb_level
op
let fb_trimmed = {$mainplot}.fb_level + (v(out) - target) / {$mainplot}.slope_mid
alter vfb dc = $&fb_trimmed
ac dec 20 10 1e9
let loop = v(out) / v(inp)
let loop_mag = mag(loop)
let loop_phase = cph(loop)
meas ac unity_hz when loop_mag=1
meas ac phase_at_ugb find loop_phase at=unity_hz
let ugb_mhz = unity_hz / 1e6
let pm_deg = 180 + phase_at_ugb
let gain_ac_db = db(loop_mag[0])
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "gain_ac_db = $&gain_ac_db"
.endc
.end
