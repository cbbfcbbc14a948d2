Known node waveforms through the load step's pair lines
* Each node is a PWL source named as in the bench. A 2.5 V pulse on gate at 1 us lies before
* both windows. The step window from 2 to 6 us reads shunt 0.6 V and M1 1.1 V,
* the release window from 6 us reads shunt 0.95 V (limit below the grounded body)
* and M1 1.05 V. The follower's drain mid sits 0.05 V under x, so the follower reads 1.25 and
* 1.45 V, and the cascode between them reads 0.55 V in the step window (level at 0.8 V) and
* 0.85 V in the release window (level at 1.1 V).
* The bench's own lines replace the marker below.
vgate gate 0 pwl(0 1.5 0.9u 1.5 1u 2.5 1.1u 1.5 6.5u 1.5 6.6u 1.7 7u 1.7 7.1u 1.5)
va xdut.xcore.a 0 pwl(0 1.0 3u 1.0 3.1u 1.5 3.5u 1.5 3.6u 1.0)
vx x 0 pwl(0 0.3 3u 0.3 3.1u 0.3 8u 0.3 8.1u 0.35)
vmid xdut.xcore.mid 0 pwl(0 0.25 8u 0.25 8.1u 0.3)
vlevel xdut.xcore.level 0 pwl(0 0.8 6.5u 0.8 6.6u 1.1 7u 1.1 7.1u 0.8)
vshunt xdut.xcore.shunt 0 pwl(0 0.5 4u 0.5 4.1u 0.6 4.5u 0.6 4.6u 0.5 8u 0.5 8.1u 0.9 9u 0.9 9.1u 0.5)
vlimit xdut.xcore.limit 0 pwl(0 0.1 8u 0.1 8.1u -0.05 9u -0.05 9.1u 0.1)
vvout vout 0 pwl(0 1.2 7u 1.2 7.1u 1.25 7.5u 1.25 7.6u 1.2)
vset xdut.set 0 pwl(0 0.4 5u 0.4 5.1u 0.1 5.5u 0.1 5.6u 0.4)
vfold xdut.xcore.fold 0 pwl(0 0.2 9u 0.2)

.control
tran 10n 10u
* pair lines
.endc
.end
