Kit poly resistor noise against 4kTR
* the test fills in the kit's path
.lib KIT_MODELS/cornerRES.lib res_typ
.temp 27
vs a 0 dc 0.5 ac 1
xr a b 0 rppd w=0.5e-6 l=20e-6 b=0
rload b 0 1g noisy=0

.control
op
let resistance = 0.5 / (-i(vs)) - 1e9
print resistance
noise v(b) vs dec 2 1k 1meg
setplot previous
let density = onoise_spectrum[4]
print density
.endc
.end
