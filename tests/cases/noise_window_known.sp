Known white noise through the comparator's decision window
* 10 kohm at 27 C gives 12.87 nV/sqrt(Hz) at b, and the bench's own window lines replace
* the marker below
vs a 0 dc 0 ac 1
r1 a b 10k
rload b 0 1g noisy=0

.control
tran 1n 10n
let window = 1n
noise v(b) vs dec 20 1k 10g
setplot previous
* window lines
.endc
.end
