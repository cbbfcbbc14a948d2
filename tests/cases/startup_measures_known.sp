Known wake-up waveforms for the startup bench's ready and expected-code measures
* EN rises at 1 us and done at 20 us. VOUT sits 14 mV low at code 16 until the first strobe,
* then 6 mV high at code 24 (2.5 mV a code), so the expected code is 21.6. The final code is
* 21. The bench's own measure lines replace the markers below.
ven en 0 pwl(0 0 1u 0 1.01u 1.2)
vdone done 0 pwl(0 0 20u 0 20.01u 1.2)
vstrobe strobe 0 pulse(0 1.2 7.4u 2n 2n 98n 1.1u 2)
vout vout 0 pwl(0 0 2u 1.186 7.6u 1.186 7.602u 1.206 9.6u 1.206 9.602u 1.199)
xdut 0 trim_lines

.subckt trim_lines gnd
v4 trim4_b 0 pwl(0 0 7.6u 0 7.602u 1.2)
v3 trim3_b 0 pwl(0 0 7.6u 0 7.602u 1.2 9.6u 1.2 9.602u 0)
v2 trim2_b 0 pwl(0 0 9.6u 0 9.602u 1.2)
v1 trim1_b 0 0
v0 trim0_b 0 pwl(0 0 9.6u 0 9.602u 1.2)
r4 trim4_b 0 1k
.ends

.control
tran 10n 31u
let half = 0.6
* ready lines
* code lines
.endc
.end
