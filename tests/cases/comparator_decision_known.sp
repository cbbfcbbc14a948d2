Known comparator waveforms for the offset and decision-time lines
* The strobe reaches the comparator pin at 1.1025 us and every 1.2 us after. dout rises 8 ns
* after the 11th strobe (13.1025 us), where VOUT sits 0.0825 mV over VREF, and falls 12 ns
* after the 31st (37.1025 us). The bench's own lines replace the marker below.
vlogic vlogic 0 1.2
vvout vout 0 pwl(0 1.19 1u 1.19 25u 1.21 25.01u 1.19 49u 1.21)
vvref vref_source 0 1.2
vref vref 0 1.2
vstrobe strobe 0 pulse(0 1.2 1.102u 1n 1n 98n 1.2u)
vdout dout 0 pwl(0 0 13.110u 0 13.111u 1.2 37.114u 1.2 37.115u 0)

.control
tran 1n 49u
* comparator lines
.endc
.end
