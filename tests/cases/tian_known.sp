double-injection loop gain on a loop with a known answer
* driver: -100 with a 1 MHz pole behind 1 kohm, load: 1 kohm in parallel with 1 nF
ep p 0 y 0 {-100 * sign}
rp p q 1k
cp q 0 159.15p
eb e 0 q 0 1
ro e x 1k
vinj y x dc 0 ac 0
iinj 0 y dc 0 ac 0
rl y 0 1k
cl y 0 1n
.param sign = 1
.control
alter vinj acmag=1
ac dec 10 1k 100meg
let inner_a = v(y)
alter vinj acmag=0
alter iinj acmag=1
ac dec 10 1k 100meg
let inner_d = -i(vinj)
let loopgain = -(ac1.inner_a + inner_d) / (ac1.inner_a + inner_d + 1)

* compare with the loop gain worked out by hand
let s = 2 * pi * frequency * j(1)
let load = 1 / (1e-3 + s * 1e-9)
let exact = (100 / (1 + s * 1e3 * 159.15e-12)) * load / (load + 1e3)
let error = vecmax(abs(loopgain - exact) / abs(exact))
print error
.endc
.end
